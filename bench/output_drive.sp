* Output stage drive: standard-threshold pfet fingers against the kit's hvt 1.00 um pfet
.lib @MODELS@ @PROCESS@
.temp @TEMP@
.param vdd=@VDD@

Vdd vdd 0 {vdd}
Vin in 0 pulse({vdd} 0 0.2n 0.125n 0.125n 2n 4n)

* kit drive 1: nfet 0.65, hvt pfet 1.00
Xn_kit y_kit in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_kit y_kit in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
C_kit y_kit 0 10f

* one standard-threshold finger under the hvtp band
Xn_675 y_675 in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_675 y_675 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
C_675 y_675 0 10f

.tran 1p 3n
.meas tran rise_kit trig v(in) val={vdd/2} fall=1 targ v(y_kit) val={vdd/2} rise=1
.meas tran rise_675 trig v(in) val={vdd/2} fall=1 targ v(y_675) val={vdd/2} rise=1
.meas tran ratio param='rise_675/rise_kit'
.end
