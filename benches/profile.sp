Ennaf profile bench: cost of a whole-circuit sample in the calibration of the step bench
.include $ROOT/benches/step_circuit.inc

* Ci/Cs = 8 requested
vratio8 ratio8_source 0 {vdd}
vratio16 ratio16_source 0 0

* 20 samples of the first calibration trial, after the supply ramp and the reset
.tran 100p 1.175u 0 0.5n
.save v(out)
.control
set num_threads=1
stop when time > 375n
run
rusage time totiter accept rejected
delete all
resume
rusage time totiter accept rejected
.endc
.end
