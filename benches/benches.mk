trim_seven_taps := 1 3 5 8 11 13 15
trim_seven_corners := tt_1v20_27 ss_1v08_125 ff_1v32_m40

.PHONY: trim-seven
build/benches/trim_seven.sp: benches/trim.sp benches/model.py
	mkdir -p $(@D)
	python3 benches/model.py --trim-deck $(trim_seven_taps) > $@.part
	mv $@.part $@

# 30 samples at each trim corner, kept in build/runs/trim_seven_CORNER, and one run
# without mismatch, kept in build/runs/trim_seven_nominal_CORNER
trim-seven: all build/benches/trim_seven.sp
	mkdir -p build/runs
	for corner in $(trim_seven_corners); do \
	  signoff sim benches/trim_seven.toml trim_seven --corner $$corner --samples 30 || exit 1; \
	  rm -rf build/runs/trim_seven_$$corner; \
	  cp -r build/signoff/trim_seven.sim.trim_seven build/runs/trim_seven_$$corner; \
	  signoff sim benches/trim_seven.toml trim_seven --corner $$corner --samples 0 || exit 1; \
	  rm -rf build/runs/trim_seven_nominal_$$corner; \
	  cp -r build/signoff/trim_seven.sim.trim_seven build/runs/trim_seven_nominal_$$corner; \
	done
