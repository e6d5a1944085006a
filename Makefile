CONFIG := signoff/touvra.toml
CORNER ?= typical
BENCHES := step thd noise supply powerdown wakeup buffer_loop cm_loop ref_loop bias_startup
RUNS := build/signoff/touvra.sim

.PHONY: setup tools test step plot signoff lock-check $(addprefix bench-,$(BENCHES)) blocks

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
