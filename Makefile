CONFIG := signoff/touvra.toml
CORNER ?= typical
BENCHES := step thd noise supply powerdown wakeup buffer_loop cm_loop ref_loop bias_startup
RUNS := build/signoff/touvra.sim
CROSSINGS_JOBS ?= 3

.PHONY: setup tools test step plot signoff lock-check $(addprefix bench-,$(BENCHES)) blocks \
	noise-groups span-switch crossings starts

setup:
	python3 -m pip install --quiet -r requirements.txt

tools:
	@for tool in ngspice signoff python3; do command -v $$tool >/dev/null || { echo "missing $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing ihp-sg13g2 under PDK_ROOT"; exit 1; }

test:
	python3 -m pytest -q tests

# main job: step response at the typical corner, printed and plotted
step: tools
	signoff sim $(CONFIG) step --corner typical
	python3 -m touvra.plot step $(RUNS).step/spec/step/typical build/step_typical.png
	@echo "plot: build/step_typical.png"

# datasheet plot (committed under doc/)
plot: step
	cp build/step_typical.png doc/step_typical.png

$(addprefix bench-,$(BENCHES)): bench-%: tools
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: tools
	signoff run $(CONFIG)

lock-check:
	signoff lock

# block-level development decks, plain ngspice from the project root
blocks:
	@mkdir -p build/blocks
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit .spiceinit
	@for deck in tb/blocks/*.sp; do \
	  echo "== $$deck"; PDK=ihp-sg13g2 ngspice -b $$deck > build/blocks/$$(basename $$deck .sp).log 2>&1 || exit 1; \
	  grep " = " build/blocks/$$(basename $$deck .sp).log | grep -v "^Doing" || true; \
	done
	@rm -f .spiceinit

# corner lines of the review decks: MOS, resistor and capacitor corners, temperature, vdd, vdd_core
corner_typical := mos_tt res_typ cap_typ 27 3.3 1.2
corner_slow_cold := mos_ss res_wcs cap_wcs -40 2.7 1.08
corner_fast_hot := mos_ff res_bcs cap_bcs 125 3.6 1.32
NOISE_DIR := build/noise_groups/$(CORNER)

# a review deck at CORNER: its corner lines rewritten, then plain ngspice from the project root
# $(call corner_run,deck,folder,extra sed expression,extra line the copy must hold)
define corner_run
	@test -n "$(corner_$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 1; }
	@mkdir -p $(2)
	@set -- $(corner_$(CORNER)); \
	sed -e "s/^\.lib cornerMOShv\.lib .*/.lib cornerMOShv.lib $$1/" \
	    -e "s/^\.lib cornerRES\.lib .*/.lib cornerRES.lib $$2/" \
	    -e "s/^\.lib cornerCAP\.lib .*/.lib cornerCAP.lib $$3/" \
	    -e "s/^\.temp .*/.temp $$4/" \
	    -e "s/^\.param vdd=.*/.param vdd=$$5 vdd_core=$$6/" \
	    -e "$(3)" \
	    $(1) > $(2)/$(notdir $(1)); \
	for line in ".lib cornerMOShv.lib $$1" ".lib cornerRES.lib $$2" ".lib cornerCAP.lib $$3" \
	    ".temp $$4" ".param vdd=$$5 vdd_core=$$6" $(4); do \
	  grep -qxF "$$line" $(2)/$(notdir $(1)) || { echo "deck lacks: $$line"; exit 1; }; \
	done
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit .spiceinit
	@echo "== $(2)/$(notdir $(1))"; \
	PDK=ihp-sg13g2 ngspice -b $(2)/$(notdir $(1)) > $(2)/ngspice.log 2>&1; \
	status=$$?; rm -f .spiceinit; \
	test $$status -eq 0 || { tail -20 $(2)/ngspice.log; exit 1; }
endef

# output noise by device group at codes 0 and 31
noise-groups:
	@rm -f $(NOISE_DIR)/code0.txt $(NOISE_DIR)/code31.txt
	$(call corner_run,tb/review/noise_groups.sp,$(NOISE_DIR),s|^set outdir = .*|set outdir = $(NOISE_DIR)|,"set outdir = $(NOISE_DIR)")
	python3 -m touvra.review.noise_groups $(NOISE_DIR)/code0.txt $(NOISE_DIR)/code31.txt \
	  --deck $(NOISE_DIR)/noise_groups.sp

SPAN_DIR := build/span_switch/$(CORNER)

# node pairs after the power-down release and while TUNE3 and TUNE4 switch the span
span-switch:
	$(call corner_run,tb/review/span_switch.sp,$(SPAN_DIR),,)
	@grep -q "worst common-mode move" $(SPAN_DIR)/ngspice.log || { echo "no result in $(SPAN_DIR)/ngspice.log"; exit 1; }
	@grep "release window\|release, n\|worst common-mode excursion\|common mode moves\|worst common-mode move" $(SPAN_DIR)/ngspice.log

# shortest bench of each block at the crossings of the specification's ranges, plain ngspice,
# never in CI; a results file per case and the table under build/crossings
crossings: tools
	python3 -m touvra.review.crossings --out build/crossings --jobs $(CROSSINGS_JOBS)

# operating-point starts of the whole macro, and the same under the common-mode loop deck's names,
# made again whenever a block's currents or sizes change
starts: tools
	python3 -m touvra.review.starts --out tb/starts.inc --work build/starts --jobs 3
