# array test case: taller than the row
VERSION 5.7 ;
MACRO bacelle__test_tall
  CLASS CORE ;
  SIZE 4.600 BY 5.440 ;
END bacelle__test_tall
END LIBRARY
