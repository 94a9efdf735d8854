# Hand-written cross-checks in the form of bench/study_cross.tcl's record
energy {figures {hand_fJ 32.4 rise_change_fJ 31.92 fall_change_fJ 0.12} limit {rise_tolerance_pct 10.0 fall_limit_fJ 3.24} verdict pass command {tclsh bench/study_cross.tcl} commit 4444444444444444444444444444444444444444 dirty 0}
write {figures {rise_a {study_ns 1.212 fight_ns 1.19 difference_pct 1.8487394957983194}} limit {tolerance_pct 10.0} verdict pass command {tclsh bench/study_cross.tcl} commit 4444444444444444444444444444444444444444 dirty 0}
delay {figures {a_rise {extracted_ps 201.7 pex_ps 211.8 difference_pct -4.77}} limit {tolerance_pct 25.0} verdict pass command {tclsh bench/study_cross.tcl} commit 4444444444444444444444444444444444444444 dirty 1}
charge {figures {charge_error_pct 0.045248868778285954} limit {charge_error_pct 1.0} verdict pass command {tclsh bench/study_cross.tcl} commit 4444444444444444444444444444444444444444 dirty 0}
