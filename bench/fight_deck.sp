bacelle__c2_weak_1 keeper fight, @CONDITION@
.lib @MODELS@ @PROCESS@
.include @CELL@
.temp @TEMP@
.option seed=1

* supply
Vpwr vpwr 0 @VDD@

@CASES@
* probed nodes only
@SAVES@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@

@MEASURES@
.end
