search_low: short-window search at 1830 mhz, whole circuit with the logic co-simulated
.param band_level=0 target=1830
.include bench/search.inc
.end
