# erdlo: capacitor-less 1.8 V LDO on SKY130.
#
#   make run     the whole regulator at the typical corner: power-up, DC, load steps, quiescent
#                current, stability; prints the main figures (signoff sim, one bench at a time)
#   make test    the project's own tests, then `signoff run -j JOBS` on every configuration in signoff/
#                (erdlo, erdlo_ea, erdlo_div), then the open items (signoff/pending). Only SIGNOFF PASS
#                on each is signed off.
#   make crossings  each block's shortest bench and four regulator benches at the crossings of the
#                ranges (benches/crossings.toml), outside CI; exits 1 if a run fails or a figure is missing
#   make layout  the drawn blocks' GDS from their scripts in layout/ (Magic's device generators),
#                into build/layout
#   make blocks  the block benches of benches/blocks at tt (plain ngspice, the kit loaded by .lib,
#                the kit's HSPICE compatibility mode set in build/blocks/init/.spiceinit)
#
# Needs: ngspice (45), signoff, python3 with pytest, numpy, scipy and matplotlib (make deps installs them
# into build/venv).

CONFIG  := signoff/erdlo.toml
VENV    := build/venv
PY      := $(VENV)/bin/python3
PDK_ROOT ?= /opt/pdk
# ngspice runs side by side in signoff run, one thread each; .ci/run sets it to the cores it has, at most 8
JOBS    ?= 2
TYPICAL := powerup dc loadstep linestep iq stability psrr ea_gain

.PHONY: run test deps pytest signoff pending layout blocks crossings clean

deps: $(PY)
$(PY):
	mkdir -p build
	/usr/bin/python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy scipy matplotlib

run: deps
	@for b in $(TYPICAL); do \
	  echo "== $$b, tt"; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) $$b --corner tt || exit 1; \
	done

# LAYOUT
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && timeout 600 $(MAGIC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# DATASHEET
# doc/datasheet.md's curves and characteristics from the run that make test leaves in build/signoff
# (LABEL names the run in the captions and above the table)
LABEL ?= signoff run in build/signoff/erdlo, erdlo_ea and erdlo_div
.PHONY: datasheet

datasheet: deps
	$(PY) doc/datasheet.py build/signoff/erdlo --label "$(LABEL)"

pytest: deps
	$(PY) -m pytest -q tests

# every configuration in signoff/ but the locked limits, each into its own folder; all run, any failure fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: deps layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run -j $(JOBS) --out build/signoff/$$(basename $$config .toml) $$config \
	    || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending: open items (rows not yet met, parts not yet built)"
	@cat signoff/pending

test: deps
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

blocks:
	@mkdir -p build/blocks/init
	@printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/blocks/init/.spiceinit
	@for corner in tt tt_mm; do \
	  mkdir -p build/blocks/$$corner; \
	  printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp 27\n.param vdd=3.0\n' $$corner > build/blocks/$$corner/kit.spice; \
	done
	@# a mismatch deck (NAME_mm.sp) needs the kit's mismatch section
	@for deck in benches/blocks/*.sp; do \
	  case $$deck in *_mm.sp) corner=tt_mm ;; *) corner=tt ;; esac; \
	  echo "== $$deck ($$corner)"; \
	  (cd build/blocks/$$corner && SPICE_USERINIT_DIR=$(CURDIR)/build/blocks/init timeout 600 ngspice -b $(CURDIR)/$$deck 2>&1 | grep -E '^[a-z_0-9.]+ += ' ) || exit 1; \
	done

# each block's shortest bench and the regulator's powerup, dc, stability and loadstep once at each
# crossing of benches/crossings.toml (outside CI); table in build/crossings/table.md
crossings: deps
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PY) benches/crossings.py 3

# LONG SWEEPS
# outside CI; results in doc/sweeps.md (doc/sweeps.py prints their tables)
.PHONY: mismatch300 vout-temp
SWEEPS := build/sweeps
SIM    := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) dc

# 300 mismatch samples at the worst corner of each 30-sample row: vout_low at ss, 120 C, 2.1 V and
# vout_high at ff, 120 C, 3.6 V. Both runs go ahead, and the table is printed even if one fails.
mismatch300: deps layout
	@status=0; \
	$(SIM) --corner ss --at temp=120 --at vdd=2.1 --samples 300 -j $(JOBS) --out $(SWEEPS)/mismatch300-ss || status=1; \
	$(SIM) --corner ff --at temp=120 --at vdd=3.6 --samples 300 -j $(JOBS) --out $(SWEEPS)/mismatch300-ff || status=1; \
	$(PY) doc/sweeps.py mismatch vout_low=$(SWEEPS)/mismatch300-ss vout_high=$(SWEEPS)/mismatch300-ff || status=1; \
	exit $$status

# VOUT over -40 to 120 C in 10 C steps at tt, ss and ff, without mismatch; table and doc/vout_temp.png
# Each corner's input is given with --at, because line_reg's row would otherwise hold the dc bench at 2.1 V.
TEMPS := $(shell seq -s, -40 10 120)
vout-temp: deps layout
	$(SIM) --corner tt --at temp=$(TEMPS) --at vdd=3.0 --samples 0 -j $(JOBS) --out $(SWEEPS)/vout-temp-tt
	$(SIM) --corner ss --at temp=$(TEMPS) --at vdd=2.1 --samples 0 -j $(JOBS) --out $(SWEEPS)/vout-temp-ss
	$(SIM) --corner ff --at temp=$(TEMPS) --at vdd=3.6 --samples 0 -j $(JOBS) --out $(SWEEPS)/vout-temp-ff
	$(PY) doc/sweeps.py temp $(SWEEPS)/vout-temp-tt $(SWEEPS)/vout-temp-ss $(SWEEPS)/vout-temp-ff \
	  --plot doc/vout_temp.png
