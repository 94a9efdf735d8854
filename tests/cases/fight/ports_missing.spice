.subckt bacelle__c2_weak_2 A B Q VPWR VGND VPB VNB
.ends
