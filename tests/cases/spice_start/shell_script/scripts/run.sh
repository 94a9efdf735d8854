# Shell script that starts ngspice
set -e
cd build/run
ngspice -b deck.sp > run.log
