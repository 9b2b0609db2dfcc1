echo INDEP_END
.endc
.end
