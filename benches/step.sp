Ennaf step bench: calibration by ennaf_cal, then the step at the calibrated code
.include $ROOT/benches/step_circuit.inc

* Ci/Cs = 8 requested
vratio8 ratio8_source 0 {vdd}
vratio16 ratio16_source 0 0

* lead-in, 130 samples of calibration and 73 reads of the step after done, the last at 8.247 us
.tran 100p 8.26u 0 0.5n
.save v(sample) v(out) v(done_d) v(rst_source) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(compare) v(decision)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(sample) v(out) v(done_d) v(rst_source) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(compare) v(decision)
quit
.endc
.end
