# Run dict of ngspice started by exec rather than by flow::run_all
set run [dict create name tt folder run command {ngspice -b deck.sp} log ngspice.log statuses 0]
cd [dict get $run folder]
exec {*}[dict get $run command]
