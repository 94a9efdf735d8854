** two pull-up branches alike but for their widths, in xschem's form
.subckt pair A B QN VPWR VPB
XMPA PMID A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.675 nf=1 mult=1 m=1
XMPB QN B PMID VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.675 nf=1 mult=1 m=1
XMPA2 PMID2 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMPB2 QN B PMID2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
