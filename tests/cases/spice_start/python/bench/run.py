# Python bench that starts ngspice
import subprocess

subprocess.run(["ngspice", "-b", "deck.sp"], cwd="build/run", check=True)
