COSIM := ../build/cosim
SOURCES := vinmode_cal.sv vinmode_cal_cosim.sv

.PHONY: all clean

all: $(COSIM)/vinmode_cal_cosim.so

# vlnggen names the library after the first .v file and builds beside it
$(COSIM)/vinmode_cal_cosim.so: $(SOURCES)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cp vinmode_cal_cosim.sv $(COSIM)/vinmode_cal_cosim.v
	cp vinmode_cal.sv $(COSIM)/vinmode_cal.v
	cd $(COSIM) && ngspice -b -- vlnggen -sv --top-module vinmode_cal_cosim vinmode_cal_cosim.v vinmode_cal.v > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $@ || (cat $(COSIM)/vlnggen.log; false)

clean:
	rm -rf $(COSIM)
