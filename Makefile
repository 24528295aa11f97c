PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))

export PDK_ROOT ?= /opt/pdk

.PHONY: run test pytest choke layout wiring picture signoff cosim logic noise model plots branches compression package blocks crossings modes clean

# Trimmed and measured at typical, with the core extracted. The table follows even when a row is missed
run: layout cosim
	signoff sim signoff/listen_pair.toml trim op tone model --corner tt --samples 0 -j $(JOBS) --out build/run; \
		status=$$?; $(PYTHON) -m listen_pair.summary build/run && exit $$status

test: pytest choke layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Each block's layout from its Magic script, in its own folder under build/layout, so that the
# cells each script saves stay apart. Magic leaves EXTBlock out of rppd, so extblock.py adds it
# (the DAC has no rppd).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := lna_core lna_bias lna_dac

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/lna.gds build/layout/lna.lef build/layout/lna.spice

# The macro places the blocks' saved cells
build/layout/lna.gds: $(BLOCKS:%=build/layout/%.gds)

# The macro's LEF abstract, which its script writes after the GDS
build/layout/lna.lef: build/layout/lna.gds
	test -s build/layout/lna/lna.lef
	cp build/layout/lna/lna.lef $@

# The macro's schematic for LVS: the four netlists in one file, with the wire-load estimates
# between blocks left out
build/layout/lna.spice: netlist/lna.spice $(BLOCKS:%=netlist/%.spice)
	mkdir -p build/layout
	{ echo "* Written by make layout from netlist/lna.spice and the blocks' netlists, estimates left out"; \
	  grep -hv cparasitic $^; } > $@

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py netlist/%.spice
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; exit 1; }
	$(if $(filter lna_dac,$*),,$(PYTHON) layout/extblock.py build/layout/$*/$*.gds)
	cp build/layout/$*/$*.gds $@

# The macro's wiring between blocks against the estimates in lna.spice, from the extractions of
# the macro and of each block
wiring: layout
	for config in lna lna_core lna_bias lna_dac; do \
		signoff extract signoff/$$config.toml $$config > /dev/null || exit 1; \
	done
	$(PYTHON) layout/wiring.py build/extracted netlist/lna.spice

# Datasheet plots from the last signoff run. They need matplotlib, which CI does not install
PLOT_RUN ?= signoff run signoff/listen_pair.toml, lna_core extracted
plots:
	$(PYTHON) doc/plot_curves.py build/signoff/listen_pair/spec/trim --run "$(PLOT_RUN)" --out doc/curves.png
	$(PYTHON) doc/plot_model.py build/signoff/listen_pair/spec "$(PLOT_RUN)" doc/model_nf.png

# The trim register compiled for ngspice's d_cosim, a one-line include of the kit's standard
# cells for netlist/lna_top.spice, since ngspice cannot expand $(PDK_ROOT) in an .include, the
# op bench's lone copies of the core's loads, and the register's LG offset for the lgstep bench
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/lna_ctrl.vvp rtl/lna_ctrl.sv
	echo '.include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice' > build/cosim/stdcells.spice
	$(PYTHON) bench/load_copies.py > build/cosim/load_copies.spice
	$(PYTHON) -c 'from bench.deck import lg_offset; print("* LG_OFFSET of rtl/lna_ctrl.sv, written by make cosim"); print(f".param lg_offset={lg_offset()}")' > build/cosim/lg_offset.spice

# Pictures of the macro and of the drawn core for the README
picture: layout
	$(PYTHON) layout/picture.py build/layout/lna.gds doc/lna_layout.png
	$(PYTHON) layout/picture.py build/layout/lna_core.gds doc/lna_core_layout.png

# Q of the bench-side coil
choke:
	mkdir -p build/choke
	cd build/choke && ngspice -b ../../bench/choke_q.sp > choke.log 2>&1
	$(PYTHON) bench/choke_check.py build/choke/choke.log

# listen_pair.toml takes most of the time, so the drawn blocks' configurations run one after
# another beside it on a few more processes, to fill the cores that its last runs leave idle.
# Each log is printed whole once both streams end.
SIDE_CONFIGS := $(filter-out signoff/listen_pair.toml,$(CONFIGS))

signoff: cosim
	cat signoff/pending
	@mkdir -p build/signoff-logs; \
	signoff run signoff/listen_pair.toml -j $(JOBS) > build/signoff-logs/listen_pair.log 2>&1 & main=$$!; \
	side=0; for config in $(SIDE_CONFIGS); do \
		signoff run $$config -j 4 > build/signoff-logs/$$(basename $$config .toml).log 2>&1 || side=1; \
	done; \
	wait $$main; status=$$?; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; \
	test $$status -eq 0 -a $$side -eq 0

# Noise contributors against the budget, at tt and ss_hot. The extracted core has no device
# names to group by, so this runs on the schematic.
noise:
	signoff sim signoff/listen_pair.toml noise --corner tt,ss_hot --schematic -j $(JOBS) --out build/noise

# The trim register's Icarus benches, and the stock OpenROAD flow timed at its slow and fast corners
logic:
	signoff sim signoff/listen_pair.toml ctrl flow --corner tt -j 2 --out build/logic

# The model's NF against code and imbalance at tt, beside the transistors' .noise
model: layout
	signoff sim signoff/listen_pair.toml model --corner tt -j 1 --out build/model
	$(PYTHON) bench/model_table.py build/model/spec/model/tt/command.log

# Branch currents and power at every corner; the power row binds at tt alone, so a miss elsewhere only informs
branches: layout cosim
	-signoff sim signoff/listen_pair.toml op --corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS) --out build/branches

# Compression and IIP3 in each mode at every corner, over a wider level sweep than CI's, with the
# core extracted. The figures of each run are gathered in build/compression/figures.txt
compression: layout cosim
	mkdir -p build
	signoff sim bench/compression.toml compression_hg compression_lg compression_bp \
		--corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS) --out build/compression > build/compression.log 2>&1; \
		status=$$?; grep '^compression_' build/compression.log | tee build/compression/figures.txt; exit $$status

# The trim bench with the bond wire at 0.5, 1 and 1.5 nH at the four corners, outside CI, and the
# table of return loss and NF in each mode that sets the pad's estimate
package: layout cosim
	signoff sim bench/package.toml trim_short trim trim_long --corner tt,ss_hot,ss_cold,ff_cold \
		--samples 0 -j $(JOBS) --out build/package > build/package.log 2>&1; \
		status=$$?; $(PYTHON) bench/package_table.py build/package/spec && exit $$status

# Block benches of the bias and the DAC in folder $(1), at the corner header $(2)
define block_benches
mkdir -p $(1)/bench
cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(1)/bench/
echo 'set num_threads=1' >> $(1)/bench/.spiceinit
ln -sfn $(CURDIR)/netlist $(1)/netlist
cp bench/bias_op.sp bench/dac_sweep.sp $(1)/bench/
cp $(2) $(1)/bench/corner.spice
cd $(1)/bench && for deck in bias_op dac_sweep; do \
	PDK=ihp-sg13g2 ngspice -b $$deck.sp > $$deck.log 2>&1 || exit 1; \
done

endef

# Block benches of the bias and the DAC at tt, by hand outside signoff
blocks:
	mkdir -p build/blocks
	printf '%s\n' '* tt' '.lib cornerMOSlv.lib mos_tt' '.lib cornerRES.lib res_typ' '.lib cornerCAP.lib cap_typ' \
		'.temp 27' '.param vdd=1.2' '.param iref=50u' > build/blocks/tt.spice
	$(call block_benches,build/blocks,build/blocks/tt.spice)
	grep -hE '^[a-z_0-9]+ = ' build/blocks/bench/bias_op.log build/blocks/bench/dac_sweep.log

# CROSSINGS OF THE RANGES
# Run once outside CI: the amplifier's short benches and the block benches at each corner of
# bench/crossings.toml, then one table. The block decks take the header that signoff wrote for
# the same crossing's trim run, so the crossings are set in that configuration alone.
CROSSINGS := xss_cold_rbcs xff_hot_low xff_hot xff_cold_rbcs xtt_rbcs_cbcs xtt_rwcs_cwcs xtt_rbcs_cwcs xtt_rwcs_cbcs
CROSSING_JOBS ?= 4
comma := ,
empty :=
space := $(empty) $(empty)


# The power row binds at tt alone, so the op run only informs here, as in make branches
crossings: layout cosim
	rm -rf build/crossings/amp build/crossings/op build/crossings/blocks
	mkdir -p build/crossings
	signoff sim bench/crossings.toml trim stability startup tone --corner $(subst $(space),$(comma),$(CROSSINGS)) \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/amp > build/crossings/amp.log 2>&1; \
		echo $$? > build/crossings/amp.status
	-signoff sim bench/crossings.toml op --corner $(subst $(space),$(comma),$(CROSSINGS)) \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/op > build/crossings/op.log 2>&1
	$(foreach crossing,$(CROSSINGS),$(call block_benches,build/crossings/blocks/$(crossing),build/crossings/amp/spec/trim/$(crossing)/header.spice))
	$(PYTHON) bench/crossings_table.py $(CROSSINGS) > build/crossings/summary.txt
	grep '^row ' build/crossings/amp.log >> build/crossings/summary.txt || true
	cat build/crossings/summary.txt
	test "$$(cat build/crossings/amp.status)" = 0

# MODE CHANGES UNDER A TONE
# Run once outside CI, on the drawn core: the tone decks of bench/modes.toml at the four corners,
# most of an hour each. MODES_FLAGS=--schematic runs them without the layout.
MODES_CORNERS ?= tt ss_hot ss_cold ff_cold
MODES_FLAGS ?=
MODES_JOBS ?= 2

modes: cosim $(if $(filter --schematic,$(MODES_FLAGS)),,layout)
	signoff sim bench/modes.toml modes_lg modes_bp --corner $(subst $(space),$(comma),$(strip $(MODES_CORNERS))) \
		--samples 0 -j $(MODES_JOBS) --out build/modes $(MODES_FLAGS)

clean:
	rm -rf build
