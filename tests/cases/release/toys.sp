* Behavioural C2 stand-ins for the release bench's hand-worked figures
* The state node QN follows the inputs through a B source that draws nothing from
* VPWR, and holds its charge on 1 fF while they disagree. Q is pulled to VPWR
* through RUP while QN is below 0.7 V, or to VGND through RDN while QN is above
* 1.1 V, so a rising output takes exactly C V^2 from the supply and every arc takes
* ln 2 * R * C after the input's 50 % point, plus under 1 ps for QN to cross
* the thresholds at 1.8 V.

.subckt release_toy A B Q VPWR VGND VPB VNB rup=5k rdn=5k
Cqn qn VGND 1f
Rqn qn VGND 1e12
Bhold qn VGND I = 1m * (v(qn, VGND) * v(hi) - v(VPWR, qn) * v(lo))
Bhi hi 0 V = 1 / (1 + exp(-100 * (v(A, VGND) - v(VPWR, VGND) / 2))) / (1 + exp(-100 * (v(B, VGND) - v(VPWR, VGND) / 2)))
Blo lo 0 V = 1 / (1 + exp(100 * (v(A, VGND) - v(VPWR, VGND) / 2))) / (1 + exp(100 * (v(B, VGND) - v(VPWR, VGND) / 2)))
Bup VPWR Q I = v(VPWR, Q) / {rup} / (1 + exp(200 * (v(qn, VGND) - 0.7)))
Bdn Q VGND I = v(Q, VGND) / {rdn} / (1 + exp(-200 * (v(qn, VGND) - 1.1)))
.ends

* drive 1: rise through 20 kOhm, fall through 16 kOhm
.subckt release_toy_conv1 A B Q VPWR VGND VPB VNB
X1 A B Q VPWR VGND VPB VNB release_toy rup=20k rdn=16k
.ends

* drive 2: rise through 12 kOhm, fall through 10 kOhm
.subckt release_toy_conv2 A B Q VPWR VGND VPB VNB
X1 A B Q VPWR VGND VPB VNB release_toy rup=12k rdn=10k
.ends

* reference: rise and fall through 20 kOhm
.subckt release_toy_maj3 A B Q VPWR VGND VPB VNB
X1 A B Q VPWR VGND VPB VNB release_toy rup=20k rdn=20k
.ends
