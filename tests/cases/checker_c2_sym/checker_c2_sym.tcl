# Checkerboard of bacelle__c2_sym_1 and kit cells

array::checkerboard bacelle__c2_sym_1
