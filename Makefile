CONFIG := signoff/bacora.toml
PYTHON ?= python3

.PHONY: all setup typical checks crossings budget accuracy unit layout plot latchup widemetal signoff pending test clean \
	model logic reset flow production params plots classa drift_codes yield mismatch iref parts range_top

all: test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy klayout matplotlib

# the whole circuit at typical: clock, supply current and start-up
typical: layout
	signoff sim $(CONFIG) clock current startup --corner tt

# design checks that no row holds: cells, bank steps, growth from a small start, the oscillation
# condition against mp's reach, block benches
checks: layout
	signoff sim $(CONFIG) cell bank growth oscillation comp_cell start_cell bias_cell --corner tt,ss_cold,ff_hot

# each block's shortest bench, and the model bench for f(code)'s steps, at the crossings of the
# specification's ranges (outside CI)
crossings: layout
	signoff sim benches/design.toml cell bank loops comp_cell start_cell bias_cell clock model --corner ff_hot_low,ss_bcs_cold,ff_wcs_hot

# drift at the reset code by contributor, each group hot while the others are held at 27 C, and the
# supply's share at ss and 85 C, each group on its own rail (outside CI)
budget: layout
	signoff sim benches/design.toml drift_parts --corner tt --schematic
	signoff sim benches/design.toml drift_supply --corner ss_cold --samples 0 --at temp=85

# the clock at the reset code against the reference current, 0.8 to 1.2 uA (outside CI)
iref: layout
	signoff sim benches/design.toml iref --corner tt,ss_cold,ff_hot

# the runs that CI makes against the release's: simulator options, the two-code range run and the
# shorter start-up run (outside CI)
accuracy: layout
	signoff sim benches/design.toml accuracy --corner tt,ss_cold,ff_hot

# each class-a branch's least current at codes 2, 36 and 61, on the schematic core (outside CI)
classa: layout
	signoff sim benches/design.toml classa --corner tt,ss_cold,ff_hot --schematic

# the drift over the box at codes 2, 36 and 61 at each sign-off corner (outside CI)
drift_codes: layout
	signoff sim benches/design.toml drift_codes --corner tt,ss_cold,ff_hot

# eight fixed samples at ss and ff: each trimmed at 27 C and 1.2 V and held over the box, and the
# range's binding end where the clock is slowest (ss, 1.08 V) and fastest (ff, 0 C, 1.32 V) (outside CI)
parts: layout
	signoff sim benches/design.toml parts_drift parts_range

# range and duty over fixed seeds at the extreme corners: mean, sigma and the margin to each limit in
# sigma; a sample whose run gave no value counts as a failure (outside CI)
SAMPLES ?= 100
CORNERS ?= ss_cold,ff_hot
YIELD_VALUES := build/signoff/bacora.sim.range+duty/spec/values.csv

yield: layout
	rm -f $(YIELD_VALUES)
	status=0; signoff sim $(CONFIG) range duty --corner $(CORNERS) --samples $(SAMPLES) || status=1; \
	$(PYTHON) -m bacora.yield_stats $(YIELD_VALUES) --limits signoff/bacora.limits.toml \
		--rows untrimmed_range,duty_cycle --corners $(CORNERS) --samples $(SAMPLES) || status=1; exit $$status

# the range's top end, f(61) at ss with wcs passives and 1.08 V, at 0 and 85 C, over the yield run's 100
# fixed samples: least spare and the samples under 100 kHz at each point (outside CI)
RANGE_TOP_VALUES := build/signoff/design.sim.range_top/spec/values.csv

range_top: layout
	rm -f $(RANGE_TOP_VALUES)
	status=0; signoff sim benches/design.toml range_top --corner ss_cold --samples 100 || status=1; \
	$(PYTHON) -m bacora.yield_stats $(RANGE_TOP_VALUES) --limits benches/design.toml \
		--rows range_top_tail --corners ss_cold --samples 100 || status=1; exit $$status

# each device group's share of the frequency in range runs: the group's mismatch held at the kit's
# nominal while every other device keeps its draw of the same seed (outside CI)
RANGE_RUNS ?= $(wildcard build/signoff/bacora.sim.range/spec/range/*_sample_*)
HOLD ?= banks conveyors r3_r4 capacitors vgnd ampctl bias start,comp

mismatch:
	$(PYTHON) benches/mismatch_groups.py $(RANGE_RUNS) $(foreach group,$(HOLD),--hold $(group)) $(if $(PARTS),--parts $(PARTS))

# the drawn core: bent resistors from the kit's PCells, the rest from Magic's generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	klayout -b -r layout/pcells.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	$(PYTHON) layout/fix_gds.py build/layout/core.gds

# doc/core_layout.png, generated from build/layout/core.gds
plot:
	klayout -b -r layout/png.py

# the model against the transistors at one corner, and the logic's benches (each also in make signoff)
model: layout
	signoff sim $(CONFIG) model --corner tt

logic reset flow:
	signoff sim $(CONFIG) $@ --corner tt

# the trim search on the model through ngspice and d_cosim, at each corner's fitted parameters
production:
	for corner in tt ss_cold ff_hot; do $(PYTHON) -m bacora.production --corner $$corner || exit 1; done

# model/params/*.json, generated from the model bench's fits at each corner (outside CI)
params: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot
	$(PYTHON) model/params.py build/signoff/bacora.sim.model/spec/model model/params

# the datasheet's plots, from the runs of make params and the start-up and drift sweeps (outside CI)
plots: layout
	signoff sim $(CONFIG) startup --corner tt
	signoff sim benches/design.toml drift_sweep --corner tt
	$(PYTHON) doc/plots.py

unit:
	$(PYTHON) -m pytest -q tests

# LU.b by its wording: every part of N+ within 20 um of a tie
latchup: layout
	$(PYTHON) layout/latchup.py build/layout/core.gds --top core

# M1.e, M1.f, Mn.e, Mn.f and TM2.bR by their wording: the space beside a wide line over a long run
widemetal: layout
	$(PYTHON) layout/wide_spacing.py build/layout/core.gds --top core

# both configurations run even when the first one fails
signoff: layout
	rm -rf build/runs
	status=0; signoff run signoff/bacora_core.toml || status=1; signoff run $(CONFIG) || status=1; \
		signoff run signoff/bacora_fuse.toml || status=1; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit latchup widemetal signoff pending

clean:
	rm -rf build
