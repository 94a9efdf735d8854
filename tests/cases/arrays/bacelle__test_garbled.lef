# array test case: SIZE without numbers
VERSION 5.7 ;
MACRO bacelle__test_garbled
  CLASS CORE ;
  SIZE wide BY 2.720 ;
END bacelle__test_garbled
END LIBRARY
