# Checkerboard of bacelle__c2_conv_1 and kit cells

array::checkerboard bacelle__c2_conv_1
