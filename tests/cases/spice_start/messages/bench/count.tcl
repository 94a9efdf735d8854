# Message and grep pattern that only name ngspice, which the scan reports all the same
puts "bench: ngspice -b deck.sp ran in 2 folders"
foreach name {tt ss} {
    catch {exec grep -c ngspice [file join run $name ngspice.log]} count
    puts "bench: $name: $count lines name ngspice"
}
