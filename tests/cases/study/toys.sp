* Behavioural stand-ins for a C2 cell, for the charge search tests
* The inverted node QN takes its held level from input A before the inputs part at
* 0.2 ns, then keeps its charge on C. Q is high while QN is below the share TH of the
* supply, so the critical charge is C*TH*VDD with Q held high and C*(1-TH)*VDD with Q
* held low.

.subckt study_toy A B Q VPWR VGND VPB VNB c=1f th=0.5
Cqn qn VGND {c}
Bset qn VGND I = time < 0.15n ? (v(qn, VGND) - (v(A, VGND) > v(VPWR, VGND) / 2 ? 0 : v(VPWR, VGND))) * 1m : 0
Bq Q VGND V = v(VPWR, VGND) / (1 + exp(60 * (v(qn, VGND) - {th} * v(VPWR, VGND))))
.ends

* flips with the least charge of the search
.subckt study_toy_fragile A B Q VPWR VGND VPB VNB
X1 A B Q VPWR VGND VPB VNB study_toy c=0.01f th=0.5
.ends

* never flips within the search
.subckt study_toy_stiff A B Q VPWR VGND VPB VNB
X1 A B Q VPWR VGND VPB VNB study_toy c=100f th=0.5
.ends

* Q held high is the weaker state: 0.45 fC against 1.35 fC at 1.8 V
.subckt study_toy_low A B Q VPWR VGND VPB VNB
X1 A B Q VPWR VGND VPB VNB study_toy c=1f th=0.25
.ends

* Q held low is the weaker state: 0.45 fC against 1.35 fC at 1.8 V
.subckt study_toy_high A B Q VPWR VGND VPB VNB
X1 A B Q VPWR VGND VPB VNB study_toy c=1f th=0.75
.ends

* A C2 stand-in whose B input reaches the state node through a 1 ns RC delay,
* so that every B arc is far slower than its A arc. Q drives its load through
* 5 kOhm, so every arc takes some tens of ps.
.subckt study_toy_slow_b A B Q VPWR VGND VPB VNB
Rb B bd 10k
Cb bd VGND 100f
Cqn qn VGND 1f
Bhold qn VGND I = (v(qn, VGND) - (v(A, VGND) > v(VPWR, VGND) / 2 && v(bd, VGND) > v(VPWR, VGND) / 2 ? 0 : v(A, VGND) < v(VPWR, VGND) / 2 && v(bd, VGND) < v(VPWR, VGND) / 2 ? v(VPWR, VGND) : v(qn, VGND))) * 1m
Bq qi VGND V = v(VPWR, VGND) / (1 + exp(60 * (v(qn, VGND) - 0.5 * v(VPWR, VGND))))
Rout qi Q 5k
.ends
