CONFIG := signoff/alcora.toml
BENCHES := xfmr buffer bias vco tune startup noise sweep
COPY = rm -rf $(1) && mkdir -p $(1) && git ls-files | tar -cT - | tar -xC $(1)

.PHONY: test typical signoff sweep startup-step lead-effect

test:
	python3 -m pytest -q tests

# whole circuit at typical, every bench
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# code 3 over vtune 0.1 to 1.1 V at each corner
sweep:
	signoff sim $(CONFIG) sweep --corner tt,slow,fast --out build/sweep

# t90 at a 4 ps and a 2 ps maximum step, same two mismatch samples at slow
startup-step:
	$(call COPY,build/copy/step)
	sed -i 's/^tran 4p 402n 0 4p/tran 2p 402n 0 2p/' build/copy/step/benches/startup.sp
	grep -q '^tran 2p 402n 0 2p' build/copy/step/benches/startup.sp
	signoff sim $(CONFIG) startup --corner slow --samples 2 --out build/step_4ps
	cd build/copy/step && signoff sim $(CONFIG) startup --corner slow --samples 2 --out ../../step_2ps

# clock at tt with the transformer's leads and with them shorted
lead-effect:
	$(call COPY,build/copy/lead)
	sed -i 's/^\(l\(drain\|source\)_[pn] [a-z_]* [a-z_]*\) 50p/\1 1f/' build/copy/lead/spice/alcora_xfmr.spice
	test $$(grep -c ' 1f$$' build/copy/lead/spice/alcora_xfmr.spice) -eq 4
	signoff sim $(CONFIG) vco --corner tt --out build/lead_with
	cd build/copy/lead && signoff sim $(CONFIG) vco --corner tt --out ../../lead_without

signoff:
	signoff run $(CONFIG)
