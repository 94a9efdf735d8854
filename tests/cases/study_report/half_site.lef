MACRO bacelle__c2_weak_1
  CLASS CORE ;
  SIZE 4.500 BY 2.720 ;
END bacelle__c2_weak_1
END LIBRARY
