CONFIG := signoff/kanfilt.toml
BENCHES := cutoff noise hd3 wake power sleep ldo replica
CORNER ?= tt
PYTHON ?= python3
GENERATED := cir/kf_core.spice cir/kf_replica.spice cir/kf_dac.spice

.PHONY: all synthesis netlists benches test logic check clean

all: synthesis benches

synthesis:
	$(PYTHON) -m kanfilt.synth

netlists:
	$(PYTHON) -m kanfilt.core --out cir/kf_core.spice
	$(PYTHON) -m kanfilt.replica --out cir/kf_replica.spice
	$(PYTHON) cir/kf_dac.py > cir/kf_dac.spice

# one ngspice process a bench, side by side
benches: $(addprefix build/benches/$(CORNER)/,$(addsuffix .log,$(BENCHES)))
	@$(PYTHON) -m kanfilt.results $(CORNER) $(BENCHES)

build/benches/$(CORNER)/%.log: FORCE
	@mkdir -p $(dir $@)
	-signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0 > $@ 2>&1

FORCE:

logic:
	bash rtl/run_bench.sh

test:
	$(PYTHON) -m pytest -q tests

check: test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
