* bacelle__c2_weak_1 sizing model

* bench/fight.tcl fills in @CELL@ and @STACK_NFET@: the kit models special_nfet_01v8 only
* from 0.36 to 0.42 um, so a narrower stack needs that device and a wider one nfet_01v8.

* Diffusions take the schematic's single-finger estimate, 0.29 um beyond the gate on each
* side. Leaving them out drops the junction load on qn and the stack midpoints, and the
* short fall write at sf -40 C then comes out 0.9 ns fast.

.subckt @CELL@ A B Q VPWR VGND VPB VNB
+ wn=0.36 wp=1.35 wkn=0.42 wkp=0.42 lkn=1.70 lkp=1.70

* input stacks (wp is the total of the two pull-up fingers)
XNB qn B ns VNB @STACK_NFET@ w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
XNA ns A VGND VNB @STACK_NFET@ w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
XPB qn B ps VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
XPA ps A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}

* output stage
XNO Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462
XPO Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
+ ad=0.1958 as=0.1958 pd=1.93 ps=1.93 nrd=0.4296 nrs=0.4296

* keeper
XNK qn Q VGND VNB sky130_fd_pr__nfet_01v8 w={wkn} l={lkn}
+ ad={0.29*wkn} as={0.29*wkn} pd={2*(wkn+0.29)} ps={2*(wkn+0.29)} nrd={0.29/wkn} nrs={0.29/wkn}
XPK qn Q VPWR VPB sky130_fd_pr__pfet_01v8 w={wkp} l={lkp}
+ ad={0.29*wkp} as={0.29*wkp} pd={2*(wkp+0.29)} ps={2*(wkp+0.29)} nrd={0.29/wkp} nrs={0.29/wkp}

.ends @CELL@
