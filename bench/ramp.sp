elaramp ramp: settled levels after each step, leak off, from reset

.param trim_code=16 leak_on=0
.include $ROOT/spice/elaramp.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/tests/cases/ramp_stimulus.sp
.options method=gear reltol=1e-4

* the print step caps the time step, and at 20 ns the full-scale jumps leave
* their settled levels up to 0.13 LSB off the 5 ns ones; 10 ns reads within 0.03 LSB
.control
save v(out)
tran 10n 116.75u
wrdata ramp_out.txt v(out)
.endc
.end
