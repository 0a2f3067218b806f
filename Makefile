CONFIG := signoff/alcora.toml
CORNERS := tt slow fast
BENCHES := xfmr tank buffer vco tune startup noise sweep

.PHONY: test typical signoff sweep lead

test:
	python3 -m pytest -q tests

# whole circuit at typical, every bench
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# code 3 over vtune 0.1 to 1.1 V at each corner
sweep:
	@for corner in $(CORNERS); do signoff sim $(CONFIG) sweep --corner $$corner || exit 1; done

signoff:
	signoff run $(CONFIG)
