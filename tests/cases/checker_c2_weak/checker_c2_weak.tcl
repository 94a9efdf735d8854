# Checkerboard of bacelle__c2_weak_1 and kit cells

array::checkerboard bacelle__c2_weak_1
