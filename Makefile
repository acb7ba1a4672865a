# ==============================================================================
# Makefile                  KAZBO set-up, benches and sign-off
# ==============================================================================
CONFIG  = signoff/kazbo.toml
CORNER ?= tt
PYTHON ?= python3
SIM     = signoff sim $(CONFIG)
RUNS    = build/signoff

.PHONY: deps test function signoff zcd regcmp selector clkin corners

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Main job: the function bench with a plot of VOUT, LX and the inductor current
# ------------------------------------------------------------------------------
function: deps
	$(SIM) function --corner $(CORNER) --samples 0
	$(PYTHON) -m kazbo.plot $(RUNS)/kazbo.sim.function/spec/function/$(CORNER)/wave.txt \
		doc/function_$(CORNER).png --from 20e-6 --to 30e-6

# ------------------------------------------------------------------------------
# Sign-off, every configuration whole
# ------------------------------------------------------------------------------
signoff:
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; \
	done

# ------------------------------------------------------------------------------
# Design benches that no row reads, by hand at one corner
# ------------------------------------------------------------------------------
zcd regcmp selector clkin:
	mkdir -p build/design/$@ && cp -r ip benches build/design/$@/
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/design/$@/benches/.spiceinit
	cd build/design/$@/benches && ngspice -b $@.sp | tee ../$@.log | grep -E '^[a-z_]+ += '
