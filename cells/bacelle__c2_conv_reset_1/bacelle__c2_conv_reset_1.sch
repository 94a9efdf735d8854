v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bacelle__c2_conv_reset_1 conventional C-element with staticizer and active-low reset, the staticizer driven by its own inverter} -320 -560 0 0 0.5 0.5 {}
N 20 -460 20 -430 {lab=VPWR}
N 200 -460 200 -430 {lab=VPWR}
N 320 -460 320 -430 {lab=VPWR}
N 20 -460 200 -460 {lab=VPWR}
N 200 -460 320 -460 {lab=VPWR}
N 460 -360 460 -330 {lab=VPWR}
N 20 -370 20 -330 {lab=PMID}
N 200 -370 200 -330 {lab=PFB}
N 200 -370 320 -370 {lab=PFB}
N 20 -270 20 -230 {lab=QN}
N 20 -230 20 -190 {lab=QN}
N 200 -270 200 -230 {lab=QN}
N 200 -230 200 -190 {lab=QN}
N 20 -230 200 -230 {lab=QN}
N 20 -130 20 -90 {lab=NMID}
N 200 -130 200 -90 {lab=NFB}
N 200 -90 320 -90 {lab=NFB}
N 20 -30 20 0 {lab=NRST}
N 200 -30 200 0 {lab=NRST}
N 320 -30 320 0 {lab=NRST}
N 20 0 200 0 {lab=NRST}
N 200 0 320 0 {lab=NRST}
N 460 -130 460 -100 {lab=VGND}
N 460 -270 460 -230 {lab=Q}
N 460 -230 460 -190 {lab=Q}
N 460 -230 520 -230 {lab=Q}
N -40 -400 -20 -400 {lab=A}
N 20 -400 60 -400 {lab=VPB}
N -40 -300 -20 -300 {lab=B}
N 20 -300 60 -300 {lab=VPB}
N 140 -400 160 -400 {lab=A}
N 200 -400 240 -400 {lab=VPB}
N 260 -400 280 -400 {lab=B}
N 320 -400 360 -400 {lab=VPB}
N 140 -300 160 -300 {lab=QI}
N 200 -300 240 -300 {lab=VPB}
N -40 -160 -20 -160 {lab=B}
N 20 -160 60 -160 {lab=VNB}
N -40 -60 -20 -60 {lab=A}
N 20 -60 60 -60 {lab=VNB}
N 140 -160 160 -160 {lab=QI}
N 200 -160 240 -160 {lab=VNB}
N 140 -60 160 -60 {lab=A}
N 200 -60 240 -60 {lab=VNB}
N 260 -60 280 -60 {lab=B}
N 320 -60 360 -60 {lab=VNB}
N 400 -300 420 -300 {lab=QN}
N 460 -300 500 -300 {lab=VPB}
N 400 -160 420 -160 {lab=QN}
N 460 -160 500 -160 {lab=VNB}
C {devices/ipin.sym} -260 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -260 -370 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -260 -340 0 0 {name=p3 lab=RESET_B}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=VPWR}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=VGND}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 -400 0 0 {name=MPA2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPB2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 -300 0 0 {name=MPQ
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MNB
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNA
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 -160 0 0 {name=MNQ
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 -60 0 0 {name=MNA2
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MNB2
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 440 -300 0 0 {name=MPOUT
W=0.675
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -160 0 0 {name=MNOUT
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l1 lab=VPWR}
C {devices/lab_wire.sym} 110 0 0 0 {name=l2 lab=NRST}
C {devices/lab_pin.sym} 460 -360 0 1 {name=l3 lab=VPWR}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l4 lab=VGND}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l5 lab=Q}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l7 lab=VPB}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l8 lab=B}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l9 lab=VPB}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l11 lab=VPB}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l12 lab=B}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l13 lab=VPB}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l14 lab=QI}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l15 lab=VPB}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l16 lab=B}
C {devices/lab_pin.sym} 60 -160 0 1 {name=l17 lab=VNB}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l19 lab=VNB}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l20 lab=QI}
C {devices/lab_pin.sym} 240 -160 0 1 {name=l21 lab=VNB}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l23 lab=VNB}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l24 lab=B}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l25 lab=VNB}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l26 lab=QN}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l27 lab=VPB}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l28 lab=QN}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l29 lab=VNB}
C {devices/lab_wire.sym} 20 -350 3 0 {name=l30 lab=PMID}
C {devices/lab_wire.sym} 20 -110 3 0 {name=l31 lab=NMID}
C {devices/lab_wire.sym} 260 -370 0 0 {name=l32 lab=PFB}
C {devices/lab_wire.sym} 260 -90 0 0 {name=l33 lab=NFB}
C {devices/lab_wire.sym} 110 -230 0 0 {name=l34 lab=QN}
N 20 0 20 10 {lab=NRST}
N 20 70 20 100 {lab=VGND}
N -40 40 -20 40 {lab=RESET_B}
N 20 40 60 40 {lab=VNB}
N 620 -460 620 -430 {lab=VPWR}
N 620 -370 620 -340 {lab=QN}
N 560 -400 580 -400 {lab=RESET_B}
N 620 -400 660 -400 {lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNR
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 100 0 1 {name=l35 lab=VGND}
C {devices/lab_pin.sym} -40 40 0 0 {name=l36 lab=RESET_B}
C {devices/lab_pin.sym} 60 40 0 1 {name=l37 lab=VNB}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l38 lab=VPWR}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l39 lab=QN}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l40 lab=RESET_B}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l41 lab=VPB}
N 780 -360 780 -330 {lab=VPWR}
N 780 -270 780 -230 {lab=QI}
N 780 -230 780 -190 {lab=QI}
N 780 -130 780 -100 {lab=VGND}
N 720 -300 740 -300 {lab=QN}
N 780 -300 820 -300 {lab=VPB}
N 720 -160 740 -160 {lab=QN}
N 780 -160 820 -160 {lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 760 -300 0 0 {name=MPI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 -160 0 0 {name=MNI
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -360 0 1 {name=l42 lab=VPWR}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l43 lab=VGND}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l44 lab=QN}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l45 lab=VPB}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l46 lab=QN}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l47 lab=VNB}
C {devices/lab_wire.sym} 780 -230 0 0 {name=l48 lab=QI}
