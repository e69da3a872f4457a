KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC = build/logic

.PHONY: logic logic-bench

logic: $(LOGIC)/pixel_logic_cosim.vvp $(LOGIC)/pixel_logic_gates.sp $(LOGIC)/pixel_logic_gates.v \
		$(LOGIC)/pixel_logic_gates_slow.sdf $(LOGIC)/pixel_logic_gates_fast.sdf

logic-bench: $(LOGIC)/pixel_logic_tb.vvp
	vvp -n $<

$(LOGIC):
	mkdir -p $@

$(LOGIC)/pixel_logic_cosim.vvp: rtl/pixel_logic_cosim.sv rtl/pixel_logic.sv | $(LOGIC)
	iverilog -g2012 -Wall -s pixel_logic_cosim -o $@ $^

# yosys needs TMPDIR and TERM, or abc can hang
$(LOGIC)/pixel_logic_gates.v $(LOGIC)/pixel_logic_gates.json &: rtl/pixel_logic.sv flow/synth.tcl | $(LOGIC)
	TMPDIR=/tmp TERM=dumb yosys -q -l $(LOGIC)/synth.log -c flow/synth.tcl

$(LOGIC)/pixel_logic_gates.sp: $(LOGIC)/pixel_logic_gates.json flow/gates_spice.py
	python3 flow/gates_spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@

$(LOGIC)/pixel_logic_gates_slow.sdf $(LOGIC)/pixel_logic_gates_fast.sdf &: $(LOGIC)/pixel_logic_gates.v flow/sdf.tcl
	sta -no_init -no_splash -exit flow/sdf.tcl > $(LOGIC)/sdf.log

# Icarus rejects the ifnone edge paths of the kit models, so the bench reads a copy in
# which each rising and falling pair of them becomes one ifnone path without an edge.
$(LOGIC)/sg13g2_stdcell_icarus.v: $(KIT_CELLS)/verilog/sg13g2_stdcell.v | $(LOGIC)
	sed -e '/^\s*ifnone\s*$$/{N;/negedge/d;s/(posedge \(\w\+\) => (\(\w\+\)\s*:\s*\w\+))/(\1 => \2)/}' $< > $@

$(LOGIC)/pixel_logic_tb.vvp: tb/pixel_logic_tb.sv tb/reset_path_model.sv rtl/pixel_logic.sv \
		$(LOGIC)/pixel_logic_gates.v $(LOGIC)/sg13g2_stdcell_icarus.v \
		$(LOGIC)/pixel_logic_gates_slow.sdf $(LOGIC)/pixel_logic_gates_fast.sdf
	iverilog -g2012 -gspecify -ginterconnect -s pixel_logic_tb -o $@ \
		$(filter %.sv %.v,$^) $(KIT_CELLS)/verilog/sg13g2_udp.v 2> $(LOGIC)/bench_compile.log \
		|| { cat $(LOGIC)/bench_compile.log; exit 1; }

# pixel runs

CONFIG = signoff/pixel.toml
CORNERS = tt,ss_cold,ff_hot
.PHONY: all sim corners mc solver crossed linearity input-cap test unit area
all: logic

sim: logic
	signoff sim $(CONFIG) frame --corner tt

corners: logic
	@mkdir -p runs
	{ echo "$$ signoff sim $(CONFIG) frame --corner tt,ss_cold,ff_hot"; \
	  signoff sim $(CONFIG) frame --corner tt,ss_cold,ff_hot; } 2>&1 | tee runs/corners.txt

mc: logic spare
	@mkdir -p runs
	{ echo "$$ signoff sim $(CONFIG) frame --corner tt --samples 10 -j $(OWN_CORES)"; \
	  FRAME_SPARE=$(SPARE_DIR) signoff sim $(CONFIG) frame --corner tt --samples 10 -j $(OWN_CORES); } 2>&1 | tee runs/mc.txt

# benches of several frames, recorded at the three corners
linearity input-cap: logic spare
	@mkdir -p runs
	{ echo "$$ signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNERS) -j $(OWN_CORES)"; \
	  FRAME_SPARE=$(SPARE_DIR) signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNERS) -j $(OWN_CORES); } 2>&1 | tee runs/$@.txt

# frame solver settings against reltol 1e-5 on an acquisition slice
solver: logic
	@mkdir -p runs
	{ echo "$$ signoff sim $(CONFIG) slice --corner $(CORNERS)"; \
	  signoff sim $(CONFIG) slice --corner $(CORNERS); } 2>&1 | tee runs/solver.txt

# each block's shortest bench at the crossed corners of benches/crossed.toml
CROSSED = ss_cold_high,ff_hot_low,ss_cold_passives_fast,ff_hot_passives_slow
CROSSED_BENCHES = startup stability sink dac droop timing core
CROSSED_JOBS = 2
crossed: logic
	@mkdir -p runs
	{ for bench in $(CROSSED_BENCHES); do \
	    echo "$$ signoff sim benches/crossed.toml $$bench --corner $(CROSSED) --samples 0 -j $(CROSSED_JOBS)"; \
	    signoff sim benches/crossed.toml $$bench --corner $(CROSSED) --samples 0 -j $(CROSSED_JOBS); \
	  done; } 2>&1 | tee runs/crossed.txt

unit:
	python3 -m pytest -q tests

# The pixel configuration runs at normal priority with OWN_CORES of its own; its frame benches
# take spare cores from lock files in SPARE_DIR beside the one that signoff gives each of them,
# so no more of its ngspice runs than CORES are busy at once. The other configurations run at
# the same time in the idle scheduling class (chrt --idle), so they take only the cores that the
# pixel's runs leave idle, and their logs are printed after the pixel's.
CONFIG_LOGS = build/configs
CONFIG_LOG = $(CONFIG_LOGS)/$$(basename $$config .toml)
IDLE_CONFIGS = $(filter-out %.limits.toml signoff/try% $(CONFIG),$(wildcard signoff/*.toml))
CORES = 8
SPARE_CORES = 3
OWN_CORES = $(shell echo $$(( $(CORES) - $(SPARE_CORES) )))
SPARE_DIR = $(CURDIR)/build/spare

.PHONY: spare
spare:
	@rm -rf $(SPARE_DIR) && mkdir -p $(SPARE_DIR)
	@for core in $$(seq $(SPARE_CORES)); do : > $(SPARE_DIR)/core$$core; done

test: logic unit spare
	@rm -rf $(CONFIG_LOGS) && mkdir -p $(CONFIG_LOGS); \
	for config in $(IDLE_CONFIGS); do \
	  log=$(CONFIG_LOG); \
	  { echo "$$ chrt --idle 0 signoff run $$config -j $(CORES)"; \
	    chrt --idle 0 signoff run $$config -j $(CORES); echo $$? > $$log.status; } > $$log.log 2>&1 & \
	done; \
	status=0; \
	echo "$$ signoff run $(CONFIG) -j $(OWN_CORES)"; \
	FRAME_SPARE=$(SPARE_DIR) signoff run $(CONFIG) -j $(OWN_CORES) || status=1; \
	wait; \
	for config in $(IDLE_CONFIGS); do \
	  log=$(CONFIG_LOG); \
	  cat $$log.log; \
	  [ "$$(cat $$log.status 2>/dev/null)" = 0 ] || { echo "$$config: exit $$(cat $$log.status 2>/dev/null || echo unknown)"; status=1; }; \
	done; \
	exit $$status

# estimated block areas before layout
area: logic
	python3 benches/area.py
