trim_seven_taps := 1 3 5 8 11 13 15
trim_seven_corners := tt_1v20_27 ss_1v08_125 ff_1v32_m40

.PHONY: trim-seven
build/benches/trim_seven.sp: benches/trim.sp benches/model.py
	mkdir -p $(@D)
	python3 benches/model.py --trim-deck $(trim_seven_taps) > $@.part
	mv $@.part $@

# 30 samples at each trim corner, kept in build/runs/trim_seven_CORNER
trim-seven: all build/benches/trim_seven.sp
	for corner in $(trim_seven_corners); do \
	  signoff sim benches/trim_seven.toml trim_seven --corner $$corner --samples 30 || exit 1; \
	  rm -rf build/runs/trim_seven_$$corner; mkdir -p build/runs; \
	  cp -r build/signoff/trim_seven.sim.trim_seven build/runs/trim_seven_$$corner; \
	done
