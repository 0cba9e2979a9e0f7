`timescale 1ns / 1ps
module test_cal;

  logic       sample = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       decision = 1'b0;
  logic       ratio8_req = 1'b0;
  logic       ratio16_req = 1'b0;
  logic [4:0] trim;
  logic       cal, calhigh, cireset, compare, done, range, ratio8, ratio16;

  int passed = 0;
  int failed = 0;
  int threshold = 21;
  int clocks = 0;
  int reset_age = 0;
  logic [4:0] last_trim;
  logic       last_ratio8, last_ratio16;

  ennaf_cal dut (.*);

  always #20 sample = ~sample;

  task automatic check(string name, bit condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t", name, $time);
    end
  endtask

  // comparator: strobed in the phase 1 after compare, high while Ci is too small
  always @(negedge sample) if (compare) decision <= (trim <= threshold);

  // trim and ratio move only while a reset raised a sample earlier is in force
  always @(posedge sample) begin
    #1;
    clocks++;
    if (clocks > 1 && (trim !== last_trim || ratio8 !== last_ratio8 || ratio16 !== last_ratio16))
      check("change_inside_reset", cireset && reset_age >= 1);
    reset_age = cireset ? reset_age + 1 : 0;
    last_trim = trim;
    last_ratio8 = ratio8;
    last_ratio16 = ratio16;
  end

  task automatic calibrate(int target, int expected, bit expect_range);
    threshold = target;
    clocks = 0;
    start = 1'b1;
    @(posedge sample);
    #1 start = 1'b0;
    wait (done === 1'b0);
    wait (done === 1'b1);
    check($sformatf("trim_%0d", target), trim == expected);
    check($sformatf("range_%0d", target), range == expect_range);
    check($sformatf("clocks_%0d", target), clocks <= 200);
    check($sformatf("ratio8_during_%0d", target), ratio8 == ratio8_req && ratio16 == ratio16_req);
  endtask

  // calibration always at Ci/Cs = 8
  always @(posedge sample) if (compare) check("ratio8_at_compare", ratio8 && !ratio16);

  initial begin
    @(posedge sample);
    #1;
    check("reset_values", trim == 16 && cireset && !cal && !compare && !done && !range);
    check("reset_known", (^{trim, cal, calhigh, cireset, compare, done, range, ratio8, ratio16}) !== 1'bx);

    // Ci/Cs = 4 requested, calibration from the release of reset
    #100 rst_n = 1'b1;
    wait (done === 1'b1);
    check("first_trim", trim == 19);
    check("ratio4_after", !ratio8 && !ratio16);

    calibrate(21, 19, 1'b0);
    calibrate(1, 0, 1'b1);
    calibrate(0, 0, 1'b1);
    calibrate(31, 29, 1'b1);
    calibrate(9, 7, 1'b0);

    // a later ratio change resets the banks and keeps the trim
    ratio16_req = 1'b1;
    repeat (6) @(posedge sample);
    #1;
    check("ratio16_applied", ratio16 && !ratio8 && !cireset && trim == 7 && done);

    // a start during a ratio change is held until the change ends
    threshold = 12;
    ratio16_req = 1'b0;
    @(posedge sample);
    #1 start = 1'b1;
    check("ratio_change_running", cireset && done);
    @(posedge sample);
    #1 start = 1'b0;
    repeat (3) @(posedge sample);
    #1;
    check("start_held", !done);
    if (!done) wait (done === 1'b1);
    check("trim_after_held_start", trim == 10);
    check("ratio4_after_held_start", !ratio8 && !ratio16);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
