# One kit tap and every row cell, abutted

array::row {
    sky130_fd_sc_hd__tapvpwrvgnd_1
    bacelle__c2_weak_1
    bacelle__c2_conv_1
    bacelle__c2_sym_1
}
