VERSION 5.7 ;
MACRO bacelle__c2_weak_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END bacelle__c2_weak_1
MACRO bacelle__c2_conv_1
  CLASS CORE ;
  SIZE 3.220 BY 2.720 ;
END bacelle__c2_conv_1
END LIBRARY
