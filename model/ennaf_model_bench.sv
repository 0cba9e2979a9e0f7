`timescale 1ns / 1ps
module ennaf_model_bench;

  // plain:      trim code +trim= (16) at Ci/Cs of +ratio= (8), the reset released on a full-scale code
  // +calibrate: ennaf_cal at Ci/Cs = 8, then the step after done
  // +tone:      trim code 16, a full-swing sine on bin +bin= of +samples=
  typedef enum {STEP, CALIBRATE, TONE} mode_t;
  mode_t mode;
  string record_path = "record.txt";
  int samples = 96;
  int settle = 512;
  int bin = 10;
  int ratio = 8;
  int step_trim = 16;

  logic       sample = 1'b0;
  logic       rst_n = 1'b0;
  logic [9:0] code = 10'd1023;
  logic       cal, calhigh, cireset, compare, done, range, ratio8, ratio16;
  logic [4:0] trim;
  logic       decision;
  real        out;

  logic       bench_cireset = 1'b1;
  logic       calibrating;

  logic [4:0] trim_cal;
  logic       cal_cal, calhigh_cal, cireset_cal, compare_cal, ratio8_cal, ratio16_cal;

  always #20 sample = ~sample;

  ennaf_cal logic_block (
    .sample, .rst_n, .start(1'b0), .decision, .ratio8_req(1'b1), .ratio16_req(1'b0),
    .trim(trim_cal), .cal(cal_cal), .calhigh(calhigh_cal), .cireset(cireset_cal),
    .compare(compare_cal), .done, .range, .ratio8(ratio8_cal), .ratio16(ratio16_cal)
  );

  assign trim    = calibrating ? trim_cal    : step_trim[4:0];
  assign cal     = calibrating ? cal_cal     : 1'b0;
  assign calhigh = calibrating ? calhigh_cal : 1'b0;
  assign cireset = calibrating ? cireset_cal : bench_cireset;
  assign compare = calibrating ? compare_cal : 1'b0;
  assign ratio8  = calibrating ? ratio8_cal  : (ratio == 8);
  assign ratio16 = calibrating ? ratio16_cal : (ratio == 16);

  ennaf_model model (.*);

  int handle;
  int clocks;

  // out as left by phase 4, read in the next phase 1 as the comparator does
  task automatic record(input int count);
    repeat (count) begin
      @(negedge sample);
      $fdisplay(handle, "%.9f", out);
    end
  endtask

  initial begin
    if ($test$plusargs("calibrate")) mode = CALIBRATE;
    else if ($test$plusargs("tone")) mode = TONE;
    else mode = STEP;
    void'($value$plusargs("record=%s", record_path));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("ratio=%d", ratio));
    void'($value$plusargs("trim=%d", step_trim));
    if (step_trim < 0 || step_trim > 31) $fatal(1, "trim code %0d is outside 0 to 31", step_trim);
    if (ratio != 4 && ratio != 8 && ratio != 16) $fatal(1, "Ci/Cs of %0d is none of 4, 8 and 16", ratio);
    calibrating = (mode == CALIBRATE);
    handle = $fopen(record_path, "w");
    if (handle == 0) $fatal(1, "cannot write %s", record_path);

    case (mode)
      STEP: begin
        repeat (4) @(posedge sample);
        bench_cireset <= 1'b0;
        record(samples + 1);
      end

      CALIBRATE: begin
        repeat (2) @(posedge sample);
        #5 rst_n = 1'b1;
        clocks = 0;
        // done is read 1 ns after the rising edge that sets it, so the record starts at the next
        // falling edge with the level left by the final reset
        while (!done && clocks < 400) begin
          @(posedge sample);
          #1 clocks++;
        end
        if (!done) $fatal(1, "no done after %0d sample clocks", clocks);
        $display("cal_samples = %0d", clocks);
        $display("trim_code = %0d", trim);
        $display("range = %0d", range);
        record(samples + 1);
      end

      TONE: begin
        repeat (4) @(posedge sample);
        bench_cireset <= 1'b0;
        for (int n = -settle; n < samples; n++) begin
          @(posedge sample);
          code <= $rtoi(511.5 + 511.0 * $sin(2.0 * 3.14159265358979 * bin * n / samples) + 0.5);
          @(negedge sample);
          if (n >= 0) $fdisplay(handle, "%.9f", out);
        end
      end

    endcase

    $fclose(handle);
    $finish;
  end

endmodule
