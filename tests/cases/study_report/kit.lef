VERSION 5.7 ;
MACRO sky130_fd_sc_hd__maj3_2
  CLASS CORE ;
  SIZE 4.140 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__maj3_2
MACRO sky130_fd_sc_hd__maj3_1
  CLASS CORE ;
  FOREIGN sky130_fd_sc_hd__maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN X
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.255 0.355 2.465 ;
    END
  END X
END sky130_fd_sc_hd__maj3_1
MACRO sky130_fd_sc_hd__maj3_4
  CLASS CORE ;
  SIZE 5.980 BY 2.720 ;
END sky130_fd_sc_hd__maj3_4
END LIBRARY
