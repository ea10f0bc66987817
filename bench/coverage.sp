coverage: static sweep of 32 codes in both bands, whole analog top
.param ends_only=0
.include bench/coverage.inc
.end
