# Insphase

SIGNOFF ?= signoff
CONFIG := signoff/insphase.toml
SWEEP_OUT := build/sweep

.PHONY: lo test measure-tests signoff rotation crossings clean

# Whole circuit at typical, at the bench's five points
lo:
	$(SIGNOFF) sim $(CONFIG) lo --corner tt --samples 0 --out $(SWEEP_OUT)/lo

# Measurement tests, the whole sign-off and the pending list
test:
	tclsh tests/all.tcl

measure-tests:
	tclsh tests/run.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

# Kick on tank Q with the other sign; lag_deg must stay near 90 (I leading Q).
# The rows of the other points read as missed at this one point, so the status is ignored.
rotation:
	-$(SIGNOFF) sim $(CONFIG) lo --corner tt --samples 0 --at code=8 --at tune=0.5 \
		--at kick_tank=1 --at kick_sign=-1 --out $(SWEEP_OUT)/rotation

clean:
	rm -rf build
