A note that quotes `exec ngspice -b deck.sp`, in a file that the scan does not read.
