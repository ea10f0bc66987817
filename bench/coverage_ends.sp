coverage_ends: codes 0, 1, 30 and 31 in both bands, whole analog top
.param ends_only=1
.include bench/coverage.inc
.end
