* whole circuit with ennaf_cal, as the step and profile benches run it
.include $ROOT/cells/ennaf.spice
.include $ROOT/benches/sources.inc

* code held at full scale by one buffer: the step is the release of the final reset
xcode code_high vdd_drive vdd_drive 0 sg13g2_buf_1

* calibration logic in Icarus
* released 85 ns after the first clock edge, between two edges of sample
vrst rst_source 0 pwl(0 0 385n 0 385.1n {vdd})
vstart start_source 0 0
vratio8 ratio8_source 0 {vdd}
vratio16 ratio16_source 0 0
acal_in [sample rst_source start_source decision ratio8_source ratio16_source]
+ [sample_d rst_d start_d decision_d ratio8_req_d ratio16_req_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
acal [sample_d rst_d start_d decision_d ratio8_req_d ratio16_req_d]
+ [trim0_l trim1_l trim2_l trim3_l trim4_l cal_l calhigh_l cireset_l compare_l done_l range_l ratio8_l ratio16_l] null cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ennaf_cal_cosim.vvp"] delay=1n
acal_out [trim0_l trim1_l trim2_l trim3_l trim4_l cal_l calhigh_l cireset_l compare_l done_l range_l ratio8_l ratio16_l]
+ [trim0_d trim1_d trim2_d trim3_d trim4_d cal_d calhigh_d cireset_d compare_d done_d range_d ratio8_d ratio16_d] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xcal_trim0 trim0 trim0_d vdd_drive 0 sg13g2_buf_1
xcal_trim1 trim1 trim1_d vdd_drive 0 sg13g2_buf_1
xcal_trim2 trim2 trim2_d vdd_drive 0 sg13g2_buf_1
xcal_trim3 trim3 trim3_d vdd_drive 0 sg13g2_buf_1
xcal_trim4 trim4 trim4_d vdd_drive 0 sg13g2_buf_1
xcal_cal cal cal_d vdd_drive 0 sg13g2_buf_1
xcal_calhigh calhigh calhigh_d vdd_drive 0 sg13g2_buf_1
xcal_cireset cireset cireset_d vdd_drive 0 sg13g2_buf_1
xcal_compare compare compare_d vdd_drive 0 sg13g2_buf_1
xcal_ratio8 ratio8 ratio8_d vdd_drive 0 sg13g2_buf_1
xcal_ratio16 ratio16 ratio16_d vdd_drive 0 sg13g2_buf_1

* device
xdut vdd 0 vrefh vrefl vmid clk code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high ratio8 ratio16 trim0 trim1 trim2 trim3 trim4 cal calhigh
+ cireset compare sample decision out ennaf
* mixer input
xload out 0 cap_cmim w=14.1u l=14.1u

.option method=gear klu
* keeps the analog step control that ngspice otherwise tightens for the bridges
.option xtrtol=7
