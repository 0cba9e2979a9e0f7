Ennaf model block run: the whole circuit at trim code 16, the reset released on a full-scale code
.include $ROOT/cells/ennaf.spice
.include $ROOT/benches/sources.inc

* code held at full scale by one buffer: the step is the release of the final reset
xcode code_high vdd_drive vdd_drive 0 sg13g2_buf_1

* ratio 8, trim code 16, no calibration override and no strobe
xratio8 ratio8 vdd_drive vdd_drive 0 sg13g2_buf_1
xtrim4 trim4 vdd_drive vdd_drive 0 sg13g2_buf_1
xlow low 0 vdd_drive 0 sg13g2_buf_1

* cireset high from the supply ramp, released on the first rising edge of sample after 425 ns,
* as ennaf_cal releases it
* The register clocks from a buffered copy of sample: with its clock pin on sample itself the
* transient failed at slow_cold during the supply ramp.
vrst rst_source 0 pwl(0 0 425n 0 425.1n {vdd})
xsample sample_copy sample vdd_drive 0 sg13g2_buf_1
xrelease released sample_copy vdd_drive rst_source vdd_drive 0 sg13g2_dfrbpq_1
xcireset cireset released vdd_drive 0 sg13g2_inv_1

* device
xdut vdd 0 vrefh vrefl vmid clk code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high ratio8 low low low low low trim4 low low
+ cireset low sample decision out ennaf
* mixer input
xload out 0 cap_cmim w=14.1u l=14.1u

.option method=gear klu
* the release and 73 reads of the step
.tran 100p 3.54u 0 0.5n
.save v(sample) v(out) v(cireset)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata model_step.txt v(sample) v(out) v(cireset)
.endc
.end
