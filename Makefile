RTL := rtl/kt_ctrl.sv rtl/kt_ctrl_cosim.sv
COSIM := build/cosim
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: all cosim clean

all: cosim

cosim: $(COSIM)/kt_ctrl.so

# vlnggen names its output after a .v source and finds none among .sv files, so it writes .so
$(COSIM)/kt_ctrl.so: $(RTL)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice -b $(VLNGGEN) -- --top-module kt_ctrl_cosim -Wno-fatal \
		$(abspath $(RTL)) > vlnggen.log 2>&1 && test -f .so
	mv $(COSIM)/.so $@

clean:
	rm -rf $(COSIM)

.PHONY: ctrl_tb
ctrl_tb: build/ctrl_tb/ctrl_tb.vvp
	vvp -n $<

build/ctrl_tb/ctrl_tb.vvp: benches/ctrl_tb.sv rtl/kt_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/ctrl_tb.sv rtl/kt_ctrl.sv
