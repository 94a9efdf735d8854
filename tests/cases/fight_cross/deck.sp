bacelle__c2_weak_1 write cross-check, sf -40 C, 1.60 V
.lib @MODELS@ sf
.include @CELL@
.temp -40

* supply
Vdd vdd 0 1.6

* Q falling: both inputs start high, A falls at 2 ns, B last at 12 ns
Vafall af 0 pwl(0 1.6 2n 1.6 3.875n 0)
Vbfall bf 0 pwl(0 1.6 12n 1.6 13.875n 0)
Xfall af bf qf vdd 0 vdd 0 @MODEL@
Cfall qf 0 10f

* Q rising: both inputs start low, A rises at 2 ns, B last at 12 ns
Varise ar 0 pwl(0 0 2n 0 3.875n 1.6)
Vbrise br 0 pwl(0 0 12n 0 13.875n 1.6)
Xrise ar br qr vdd 0 vdd 0 @MODEL@
Crise qr 0 10f

.tran 5p 40n 0 20p
.meas tran cross_fall trig v(bf) val=0.8 fall=1 targ v(qf) val=0.16 fall=1
.meas tran cross_rise trig v(br) val=0.8 rise=1 targ v(qr) val=1.44 rise=1
.end
