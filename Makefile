# ==============================================================================
# Makefile                  KAZBO set-up, benches and sign-off
# ==============================================================================
CONFIG  = signoff/kazbo.toml
CORNER ?= tt
PYTHON ?= python3
SIM     = signoff sim $(CONFIG)
RUNS    = build/signoff
PLOT    = MPLCONFIGDIR=$${MPLCONFIGDIR:-$$(mktemp -d)} $(PYTHON) -m kazbo.plot

.PHONY: deps test tables function signoff layout layout_png crossings overload_long rectifier kick_cases clkin_seeds recover_open logic flow \
        oneshot oneshot_target plots sweep model_check

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Sizer tables, gm/ID and inverter delay at every locked corner
# ------------------------------------------------------------------------------
TABLES = build/tables

tables:
	$(PYTHON) -m kazbo.tables $(TABLES)

# ------------------------------------------------------------------------------
# Main job: the function bench with a plot of VOUT, LX and the inductor current
# ------------------------------------------------------------------------------
# The converter benches simulate the drawn core, so its GDS is built first.
function: deps layout
	$(SIM) function --corner $(CORNER) --samples 0
	$(PLOT) $(RUNS)/kazbo.sim.function/spec/function/$(CORNER)/wave.txt \
		doc/function_$(CORNER).png --from 4e-6 --to 14e-6

# ------------------------------------------------------------------------------
# Datasheet plots at tt, one bench at a time
# ------------------------------------------------------------------------------
PLOT_DOCS = doc/startup_tt.png doc/light_tt.png doc/heavy_tt.png
PLOT_MAX  = 150000

plots: deps layout
	$(SIM) startup --corner tt --samples 0
	$(PLOT) $(RUNS)/kazbo.sim.startup/spec/startup/tt/wave.txt doc/startup_tt.png --panels vout,lx,il,vddc
	$(SIM) light --corner tt --samples 0
	$(PLOT) $(RUNS)/kazbo.sim.light/spec/light/tt/wave.txt doc/light_tt.png --from 3e-6 --to 14e-6
	$(SIM) heavy --corner tt --samples 0
	$(PLOT) $(RUNS)/kazbo.sim.heavy/spec/heavy/tt/wave.txt doc/heavy_tt.png --from 3e-6 --to 16e-6
	for png in $(PLOT_DOCS); do \
		test $$(wc -c < $$png) -le $(PLOT_MAX) || { echo "$$png is over $(PLOT_MAX) bytes" >&2; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Drawn core: the GDS under build/ and its picture in doc/
# ------------------------------------------------------------------------------
GDS = build/layout/kazbo_core.gds

layout: deps
	$(PYTHON) layout/kazbo_core.py $(GDS)

layout_png: layout
	MPLCONFIGDIR=$${MPLCONFIGDIR:-$$(mktemp -d)} $(PYTHON) layout/plot_gds.py $(GDS) doc/kazbo_core_layout.png

# ------------------------------------------------------------------------------
# Phase logic: Icarus benches and the stock OpenROAD flow
# ------------------------------------------------------------------------------
logic:
	tests/logic/kazbo_phase_logic.sh

flow:
	flow/kazbo_phase_flow.sh

# ------------------------------------------------------------------------------
# Sign-off, every configuration whole
# ------------------------------------------------------------------------------
signoff: layout
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; \
	done

# ------------------------------------------------------------------------------
# Block and converter benches at the corner crossings, outside CI
# ------------------------------------------------------------------------------
# The converter benches run on the extracted core at the two hot crossings
# with a 1.1 V kick rail.
CROSSINGS           = benches/crossings/kazbo_crossings.toml
CONVERTER_CROSSINGS = ss_hot ff_hot_low

crossings: layout
	for bench in zcd bias_start regcmp selector clkin; do \
		signoff sim $(CROSSINGS) $$bench --samples 0 || exit 1; \
	done
	for bench in light heavy function; do \
		for corner in $(CONVERTER_CROSSINGS); do \
			signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

# ------------------------------------------------------------------------------
# Overload and the return to regulation at the three corners, outside CI
# ------------------------------------------------------------------------------
LONG = benches/long/kazbo_long.toml

overload_long: layout
	signoff sim $(LONG) overload_long --samples 0

# ------------------------------------------------------------------------------
# Rectifier's turn-off below the hold-off level at the three corners
# ------------------------------------------------------------------------------
rectifier: layout
	signoff sim $(LONG) rectifier --samples 0

# ------------------------------------------------------------------------------
# Droops with a weak kick rail and with an open pin that holds its charge
# ------------------------------------------------------------------------------
kick_cases: layout
	for bench in kick_weak kick_open_early; do \
		signoff sim $(LONG) $$bench --samples 0 || exit 1; \
	done

# ------------------------------------------------------------------------------
# Clock input with 20 mismatch seeds at ss_cold, outside CI
# ------------------------------------------------------------------------------
clkin_seeds:
	signoff sim $(LONG) clkin_stop --corner ss_cold --samples 20

# ------------------------------------------------------------------------------
# Recovery with the kick pin open at tt and ss_cold, outside CI
# ------------------------------------------------------------------------------
recover_open: layout
	for corner in tt ss_cold; do \
		$(SIM) recover_open --corner $$corner --samples 0 || exit 1; \
	done

# ------------------------------------------------------------------------------
# Benches that no row reads, by hand at one corner
# ------------------------------------------------------------------------------
# make startup_weak SECTION=ff TEMP=70 VDD=1.95 runs the deck on the kit's ff
# models at 70 C. Passive corners stay typical in these runs.
SECTION ?= tt
TEMP    ?= 27
VDD     ?= 1.8
HAND     = zcd regcmp selector clkin vok startup_weak interrupt
MEASURE_startup_weak = startup
MEASURE_interrupt    = interrupt
KIT_LIB  = sky130A/libs.tech/combined/sky130.lib.spice

# The deck's .lib line is rewritten from PDK_ROOT, and a deck whose line does
# not match stops the run instead of simulating the typical section.
.PHONY: $(HAND)
$(HAND):
	test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	rm -rf build/hand/$@ && mkdir -p build/hand/$@ && cp -r ip benches build/hand/$@/
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/hand/$@/benches/.spiceinit
	sed -i 's#^\.lib .*/$(KIT_LIB) tt$$#.lib $(PDK_ROOT)/$(KIT_LIB) $(SECTION)\n.temp $(TEMP)#; s#^\.param vdd=1.8$$#.param vdd=$(VDD)#' \
		build/hand/$@/benches/$@.sp
	grep -qx '\.temp $(TEMP)' build/hand/$@/benches/$@.sp || { echo "$@.sp: no kit line to set" >&2; exit 1; }
	cd build/hand/$@/benches && ngspice -b $@.sp > ../$@.log
	grep -E '^[a-z_]+ += ' build/hand/$@/$@.log || true
	$(if $(MEASURE_$@),$(PYTHON) -m kazbo.measure $(MEASURE_$@) build/hand/$@/benches/wave.txt)

# ------------------------------------------------------------------------------
# Reference one-shot at the locked corners, outside CI
# ------------------------------------------------------------------------------
# The one-shot runs from VOUT at 1.8 V at every corner. It holds no kit
# resistor or capacitor, so the transistor section and the temperature give
# the whole corner. A run with any failed step, or without exactly one
# delay_ns, stops the target.
ONESHOT_CORNERS = tt:tt:27 ss_cold:ss:0 ff_hot:ff:70
ONESHOT         = build/oneshot

oneshot:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@rm -rf $(ONESHOT) && mkdir -p $(ONESHOT)
	@for entry in $(ONESHOT_CORNERS); do \
		set -- $$(echo $$entry | tr : ' '); \
		dir=$(ONESHOT)/$$1; deck=$$dir/benches/reference/oneshot.sp; \
		mkdir -p $$dir && cp -r ip benches $$dir/ || exit 1; \
		printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $$dir/benches/reference/.spiceinit; \
		sed -i "s#^\.lib .*/$(KIT_LIB) tt\$$#.lib $(PDK_ROOT)/$(KIT_LIB) $$2\n.temp $$3#" $$deck; \
		grep -qx "\.temp $$3" $$deck || { echo "oneshot.sp: no kit line to set" >&2; exit 1; }; \
		(cd $$dir/benches/reference && ngspice -b oneshot.sp) > $$dir/oneshot.log 2>&1 \
			|| { echo "oneshot.sp failed at $$1, see $$dir/oneshot.log" >&2; exit 1; }; \
		! grep -qE '^Error|failed!' $$dir/oneshot.log \
			|| { echo "oneshot.sp has a failed step at $$1, see $$dir/oneshot.log" >&2; exit 1; }; \
		awk -v corner=$$1 '/^delay_ns = / { count++; value = $$3 } \
			END { if (count != 1 || value !~ /^[0-9.]+e[-+][0-9]+$$/) exit 1; \
			      printf "%-8s %.2f\n", corner, value }' $$dir/oneshot.log > $$dir/delay.txt \
			|| { echo "oneshot.sp printed no single delay_ns at $$1, see $$dir/oneshot.log" >&2; exit 1; }; \
	done
	@for entry in $(ONESHOT_CORNERS); do cat $(ONESHOT)/$${entry%%:*}/delay.txt; done

# Target of the tuning, the function bench at tt read from 3 us
oneshot_target: layout
	$(SIM) function --corner tt --samples 0
	$(PYTHON) -m kazbo.measure oneshot $(RUNS)/kazbo.sim.function/spec/function/tt/wave.txt --from 3e-6

# ------------------------------------------------------------------------------
# Model efficiency sweep and one-shot comparison, outside CI
# ------------------------------------------------------------------------------
# Each corner measures the model's parameters with the model bench's block
# decks, runs the model over input and load, and runs the reference one-shot.
SWEEP      = model/sweep.toml
SWEEP_RUNS = build/sweep

sweep: deps layout
	rm -rf $(SWEEP_RUNS)
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(SWEEP) sweep --corner $$corner --samples 0 --out $(SWEEP_RUNS)/$$corner || exit 1; \
	done
	MPLCONFIGDIR=$${MPLCONFIGDIR:-$$(mktemp -d)} $(PYTHON) -m kazbo.sweep report $(SWEEP_RUNS) \
		doc/model_sweep.rst doc/model_efficiency.png

# ------------------------------------------------------------------------------
# Model check: its turn-off at 50 mV and 1 uA within the window, at one corner
# ------------------------------------------------------------------------------
CHECK_CORNER ?= ss_cold

model_check: layout
	rm -rf build/model_check
	signoff sim $(SWEEP) check --corner $(CHECK_CORNER) --samples 0 --out build/model_check
