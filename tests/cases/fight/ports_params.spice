.SUBCKT bacelle__c2_weak_1 Q A B VPWR VGND VPB VNB wn=0.65 lk=1
.ENDS
