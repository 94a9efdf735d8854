# ngspice behind env and an assignment
exec env OMP_NUM_THREADS=1 ngspice -b deck.sp
