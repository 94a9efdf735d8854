# array test case: 9.5 sites wide, not a whole number
VERSION 5.7 ;
MACRO bacelle__test_part
  CLASS CORE ;
  SIZE 4.370 BY 2.720 ;
END bacelle__test_part
END LIBRARY
