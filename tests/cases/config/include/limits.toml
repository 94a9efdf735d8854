# The six sign-off corners

kind = "cells"

[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_n40C_1v60"
process = "ss"
vdd = 1.6
temp = -40

# a comment with "quotes" between corners
[[corner]]
name = "sf_n40C_1v60"
process = "sf"
vdd = 1.6
temp = -40

[[corner]]
name = "sf_125C_1v60"
process = "sf"
vdd = 1.6
temp = 125

[[corner]]
name = "fs_n40C_1v60"
process = "fs"
vdd = 1.6
temp = -40

[[corner]]
name = "fs_125C_1v60"
process = "fs"
vdd = 1.6
temp = 125
