bacelle__c2_weak_1 keeper fight, @CONDITION@
@SETUP@
.include @CELL@

* supply
Vpwr vpwr 0 @VDD@

@CASES@
* probed nodes only
@SAVES@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@

@MEASURES@
.end
