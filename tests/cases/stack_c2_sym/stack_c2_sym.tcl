# bacelle__c2_sym_1 under every row cell, at every site offset

array::stacked bacelle__c2_sym_1 {bacelle__c2_weak_1 bacelle__c2_conv_1 bacelle__c2_sym_1}
