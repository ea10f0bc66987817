search_high: short-window search at 2440 mhz, whole circuit with the logic co-simulated
.param band_level={vdd} target=2440
.include bench/search.inc
.end
