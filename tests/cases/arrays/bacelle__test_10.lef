# array test case: a row cell of 10 sites
VERSION 5.7 ;
MACRO bacelle__test_10
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SITE unithd ;
END bacelle__test_10
END LIBRARY
