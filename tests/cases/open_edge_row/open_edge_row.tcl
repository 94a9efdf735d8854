# One row with nothing beyond its n-well edge, kit cells beside every row cell

array::row {
    sky130_fd_sc_hd__tapvpwrvgnd_1
    sky130_fd_sc_hd__fill_1
    bacelle__c2_weak_1
    sky130_fd_sc_hd__nor2_1
    bacelle__c2_conv_1
    sky130_fd_sc_hd__fill_8
    sky130_fd_sc_hd__tapvpwrvgnd_1
    sky130_fd_sc_hd__fill_1
    bacelle__c2_sym_1
    sky130_fd_sc_hd__fill_1
}
