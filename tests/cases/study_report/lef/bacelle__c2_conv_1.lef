VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bacelle__c2_conv_1
  CLASS CORE ;
  FOREIGN bacelle__c2_conv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END bacelle__c2_conv_1
END LIBRARY
