`timescale 1ns / 1ps
module logic_bench;

  localparam int CORRECTION = 2;
  localparam int LIMIT = 200;
  localparam int PATIENCE = 400;
  localparam real TIE = 10e-6;

  logic       sample = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       ratio8_req = 1'b1;
  logic       ratio16_req = 1'b0;
  logic [9:0] code = '0;
  wire        decision;
  logic [4:0] trim;
  logic       cal, calhigh, cireset, compare, done, range, ratio8, ratio16;
  real        out;

  ennaf_cal cal_logic (.*);
  ennaf_model model (.*);

  always #20 sample = ~sample;

  // reference instance, clocked and driven by the bench alone
  logic       reference_sample = 1'b1;
  logic [4:0] reference_trim = 5'd16;
  logic       reference_cal = 1'b1;
  logic       reference_calhigh = 1'b0;
  logic       reference_cireset = 1'b1;
  logic       reference_compare = 1'b0;
  wire        reference_decision;
  real        reference_out;

  ennaf_model reference (
    .sample   (reference_sample),
    .code     (10'd0),
    .cal      (reference_cal),
    .calhigh  (reference_calhigh),
    .cireset  (reference_cireset),
    .compare  (reference_compare),
    .trim     (reference_trim),
    .ratio8   (1'b1),
    .ratio16  (1'b0),
    .decision (reference_decision),
    .out      (reference_out)
  );

  int    checks = 0;
  int    failures = 0;
  string case_name = "power_up";

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // trials of the reference
  real         trial_level [0:31];
  logic [31:0] trial_high;
  real         threshold;

  task automatic reference_sample_once();
    #1 reference_sample = 1'b0;
    #1 reference_sample = 1'b1;
    #1;
  endtask

  // one trim code as ennaf_cal tries it: two phase 1s in reset, 22 full-scale shares, then the strobe
  task automatic reference_trial(input int trial, output real level, output logic high);
    reference_trim = trial;
    reference_cal = 1'b1;
    reference_calhigh = 1'b0;
    reference_cireset = 1'b1;
    repeat (2) reference_sample_once();
    reference_cireset = 1'b0;
    reference_calhigh = 1'b1;
    repeat (22) reference_sample_once();
    level = reference.level[2];
    reference_compare = 1'b1;
    reference_sample_once();
    reference_compare = 1'b0;
    high = reference_decision;
  endtask

  real tabulated_scale = 0.0, tabulated_shift = 0.0;

  task automatic tabulate(input real scale, input real shift);
    model.ci_scale = scale;
    model.offset_shift = shift;
    if (scale == tabulated_scale && shift == tabulated_shift) return;
    tabulated_scale = scale;
    tabulated_shift = shift;
    reference.ci_scale = scale;
    reference.offset_shift = shift;
    for (int trial = 0; trial < 32; trial++)
      reference_trial(trial, trial_level[trial], trial_high[trial]);
    threshold = reference.vmid + reference.offset + reference.offset_shift;
  endtask

  // binary search from the msb, then the correction
  function automatic int search(input logic [31:0] high);
    int kept = 0;
    for (int b = 4; b >= 0; b--)
      if (high[kept | (1 << b)] === 1'b1) kept |= 1 << b;
    return kept;
  endfunction

  function automatic int corrected(input int kept);
    return (kept < CORRECTION) ? 0 : kept - CORRECTION;
  endfunction

  function automatic bit saturated(input int kept);
    return (kept < CORRECTION) || (kept == 31);
  endfunction

  // A trial within 10 uV of the threshold may be decided either way, so the search with that
  // decision turned over is accepted too. With monotonic trials that is one code away.
  logic [31:0] accepted;

  task automatic expect_search(input logic [31:0] high, input bit stuck);
    logic [31:0] turned;
    accepted = '0;
    accepted[search(high)] = 1'b1;
    if (!stuck)
      for (int trial = 0; trial < 32; trial++)
        if (trial_level[trial] - threshold < TIE && threshold - trial_level[trial] < TIE) begin
          turned = high;
          turned[trial] = ~turned[trial];
          accepted[search(turned)] = 1'b1;
        end
  endtask

  function automatic bit trim_accepted(input logic [4:0] value);
    for (int kept = 0; kept < 32; kept++)
      if (accepted[kept] && corrected(kept) == value) return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit range_accepted(input logic [4:0] value, input logic flag);
    for (int kept = 0; kept < 32; kept++)
      if (accepted[kept] && corrected(kept) == value && saturated(kept) == flag) return 1'b1;
    return 1'b0;
  endfunction

  function automatic int expected_trim();
    for (int kept = 0; kept < 32; kept++)
      if (accepted[kept]) return corrected(kept);
    return -1;
  endfunction

  // trim and ratio move only while a reset taken in an earlier phase 1 holds every Ci and stays raised.
  // An asynchronous reset moves them at once to 16 and Ci/Cs = 8, as the reset values require, and
  // the banks are reset in the next phase 1, so those changes are left out.
  logic       taken = 1'b1;
  bit         reset_seen = 1'b1;
  logic [4:0] last_trim;
  logic       last_ratio8, last_ratio16;

  always @(negedge sample) taken = cireset;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge sample) begin
    #1;
    if (!reset_seen && {trim, ratio8, ratio16} !== {last_trim, last_ratio8, last_ratio16})
      check(taken === 1'b1 && cireset === 1'b1,
            $sformatf("trim %0d to %0d, ratio8 %b to %b, ratio16 %b to %b without a reset in force",
                      last_trim, trim, last_ratio8, ratio8, last_ratio16, ratio16));
    reset_seen = !rst_n;
    last_trim = trim;
    last_ratio8 = ratio8;
    last_ratio16 = ratio16;
  end

  // every strobe ends a full-scale trial at Ci/Cs = 8 that matches the reference trial of its code
  always @(negedge sample)
    if (compare === 1'b1) begin
      #1;
      check(cal === 1'b1 && calhigh === 1'b1 && ratio8 === 1'b1 && ratio16 === 1'b0,
            $sformatf("strobe with cal %b calhigh %b ratio8 %b ratio16 %b", cal, calhigh, ratio8, ratio16));
      if ($isunknown(trim))
        check(1'b0, "strobe with an unknown trim");
      else
        check(model.level[2] - trial_level[trim] < 1e-9 && trial_level[trim] - model.level[2] < 1e-9,
              $sformatf("ci3 %.6f V at the strobe of code %0d, reference trial %.6f V",
                        model.level[2], trim, trial_level[trim]));
    end

  // bench inputs move 5 ns after a rising edge
  task automatic next_sample();
    @(posedge sample);
    #5;
  endtask

  task automatic request(input int ratio);
    ratio8_req = (ratio == 8);
    ratio16_req = (ratio == 16);
  endtask

  // rising edges to done, from the edge that takes start or the first edge after the release of rst_n
  task automatic finish_calibration(input int ratio);
    int  samples = 0;
    bit  busy = 1'b0;
    do begin
      next_sample();
      samples++;
      if (samples == 1) start = 1'b0;
      if (done === 1'b0) busy = 1'b1;
    end while (!(busy && done === 1'b1) && samples < PATIENCE);

    check(busy && done === 1'b1, $sformatf("no calibration ended within %0d samples", PATIENCE));
    check(samples <= LIMIT, $sformatf("cal_samples %0d over %0d", samples, LIMIT));
    check(trim_accepted(trim), $sformatf("trim %0d, search gives %0d", trim, expected_trim()));
    check(range_accepted(trim, range), $sformatf("range %b with trim %0d", range, trim));

    // a request that moved during the final reset is applied through a second reset
    repeat (4) next_sample();
    check(ratio8 === (ratio == 8) && ratio16 === (ratio == 16),
          $sformatf("ratio8 %b ratio16 %b for Ci/Cs %0d", ratio8, ratio16, ratio));
    check(done === 1'b1 && cal === 1'b0 && cireset === 1'b0 && compare === 1'b0,
          $sformatf("after done: done %b cal %b cireset %b compare %b", done, cal, cireset, compare));
    check(trim_accepted(trim), $sformatf("trim %0d after done, search gives %0d", trim, expected_trim()));
  endtask

  task automatic calibrate(input string name, input real scale, input real shift, input int ratio);
    case_name = name;
    tabulate(scale, shift);
    expect_search(trial_high, 1'b0);
    request(ratio);
    start = 1'b1;
    finish_calibration(ratio);
  endtask

  // ci_scale at which the trial of one code turns from high to low
  task automatic turning_scale(input int trial, output real scale);
    real  low = 0.5, high = 1.5, level;
    logic decided;
    reference.offset_shift = 0.0;
    repeat (30) begin
      scale = 0.5 * (low + high);
      reference.ci_scale = scale;
      reference_trial(trial, level, decided);
      if (decided) low = scale;
      else high = scale;
    end
    scale = 0.5 * (low + high);
  endtask

  // the case is only worth its name if the reference search ends where it was aimed
  task automatic aimed(input int kept);
    check(search(trial_high) == kept, $sformatf("reference search ends at %0d, aimed at %0d", search(trial_high), kept));
  endtask

  // samples up to the strobe of a given trial
  task automatic wait_compares(input int count);
    int seen = 0, samples = 0;
    while (seen < count && samples < PATIENCE) begin
      next_sample();
      samples++;
      if (compare === 1'b1) seen++;
    end
    check(seen == count, $sformatf("%0d strobes within %0d samples, %0d awaited", seen, PATIENCE, count));
  endtask

  real scales [11] = '{0.80, 0.84, 0.88, 0.92, 0.96, 1.00, 1.04, 1.08, 1.12, 1.16, 1.20};
  int  ratios [3] = '{4, 8, 16};
  real turning [0:31];
  real held_scales [2] = '{0.95, 1.05};
  int  held_ratios [2] = '{16, 4};

  initial begin
    // calibration from the release of reset
    #1;
    case_name = "reset_release";
    tabulate(1.0, 0.0);
    expect_search(trial_high, 1'b0);
    request(8);
    next_sample();
    rst_n = 1'b1;
    finish_calibration(8);

    // Ci over the trim range and beyond it on both sides, every ratio request
    foreach (scales[s])
      foreach (ratios[r])
        calibrate($sformatf("ci_scale_%.2f_ratio%0d", scales[s], ratios[r]), scales[s], 0.0, ratios[r]);

    // searches that end next to both ends of the code, where the correction saturates or not
    for (int trial = 0; trial < 32; trial++)
      if ((trial >= 1 && trial <= 3) || trial >= 30) turning_scale(trial, turning[trial]);
    calibrate("search_ends_0", 1.01 * turning[1], 0.0, 4);
    aimed(0);
    calibrate("search_ends_1", 0.5 * (turning[1] + turning[2]), 0.0, 8);
    aimed(1);
    calibrate("search_ends_2", 0.5 * (turning[2] + turning[3]), 0.0, 16);
    aimed(2);
    calibrate("search_ends_30", 0.5 * (turning[30] + turning[31]), 0.0, 8);
    aimed(30);
    calibrate("search_ends_31", 0.99 * turning[31], 0.0, 8);
    aimed(31);

    // comparator offset of 3 sigma either way
    calibrate("offset_+6mV", 1.0, 6e-3, 8);
    calibrate("offset_-6mV", 1.0, -6e-3, 8);
    calibrate("offset_+6mV_ci_scale_1.10", 1.10, 6e-3, 4);
    calibrate("offset_-6mV_ci_scale_0.90", 0.90, -6e-3, 16);

    // decision stuck at ennaf_cal's input
    case_name = "decision_stuck_high";
    request(8);
    tabulate(1.0, 0.0);
    expect_search('1, 1'b1);
    force cal_logic.decision = 1'b1;
    start = 1'b1;
    finish_calibration(8);
    release cal_logic.decision;

    case_name = "decision_stuck_low";
    expect_search('0, 1'b1);
    force cal_logic.decision = 1'b0;
    start = 1'b1;
    finish_calibration(8);
    release cal_logic.decision;

    // start again while a calibration runs: the one in progress ends within its own limit
    case_name = "start_during_search";
    request(8);
    tabulate(1.05, 0.0);
    expect_search(trial_high, 1'b0);
    start = 1'b1;
    fork
      begin
        wait_compares(3);
        repeat (10) next_sample();
        start = 1'b1;
        next_sample();
        start = 1'b0;
      end
    join_none
    finish_calibration(8);

    case_name = "start_during_final_reset";
    request(8);
    tabulate(0.95, 0.0);
    expect_search(trial_high, 1'b0);
    start = 1'b1;
    fork
      begin
        wait_compares(5);
        next_sample();
        start = 1'b1;
        repeat (2) next_sample();
        start = 1'b0;
      end
    join_none
    finish_calibration(8);

    // ratio request moved during a calibration, in the search and in the final reset
    case_name = "ratio_during_search";
    tabulate(1.0, 0.0);
    expect_search(trial_high, 1'b0);
    request(4);
    start = 1'b1;
    fork
      begin
        wait_compares(2);
        request(16);
      end
    join_none
    finish_calibration(16);

    case_name = "ratio_during_final_reset";
    tabulate(1.0, 0.0);
    expect_search(trial_high, 1'b0);
    start = 1'b1;
    fork
      begin
        wait_compares(5);
        repeat (2) next_sample();
        request(4);
      end
    join_none
    finish_calibration(4);

    // ratio request moved after a calibration: the trim is kept
    case_name = "ratio_after_calibration";
    foreach (ratios[r]) begin
      logic [4:0] kept_trim;
      logic       kept_range;
      kept_trim = trim;
      kept_range = range;
      request(ratios[(r + 1) % 3]);
      repeat (4) next_sample();
      check(ratio8 === (ratios[(r + 1) % 3] == 8) && ratio16 === (ratios[(r + 1) % 3] == 16),
            $sformatf("ratio8 %b ratio16 %b four samples after a request of Ci/Cs %0d",
                      ratio8, ratio16, ratios[(r + 1) % 3]));
      check(trim === kept_trim && range === kept_range && done === 1'b1 && cireset === 1'b0,
            $sformatf("trim %0d range %b done %b cireset %b after the ratio change",
                      trim, range, done, cireset));
    end

    // a start of one sample in either sample of a ratio change is held for a full calibration
    foreach (held_scales[h]) begin
      case_name = $sformatf("start_during_ratio_change_%0d", h + 1);
      tabulate(held_scales[h], 0.0);
      expect_search(trial_high, 1'b0);
      check(!trim_accepted(trim), $sformatf("trim %0d is awaited already before the start", trim));
      request(held_ratios[h]);
      repeat (h + 1) next_sample();
      check(cireset === 1'b1 && done === 1'b1 && cal === 1'b0,
            $sformatf("start outside a ratio change: cireset %b done %b cal %b", cireset, done, cal));
      start = 1'b1;
      finish_calibration(held_ratios[h]);
    end

    // reset in the middle of a trial, then a calibration from the release
    case_name = "reset_during_calibration";
    tabulate(1.1, 0.0);
    expect_search(trial_high, 1'b0);
    request(16);
    start = 1'b1;
    next_sample();
    start = 1'b0;
    wait_compares(1);
    repeat (12) next_sample();
    #7 rst_n = 1'b0;
    #1;
    check(trim === 5'd16 && cireset === 1'b1 && cal === 1'b0 && compare === 1'b0 && done === 1'b0
          && range === 1'b0 && ratio8 === 1'b1 && ratio16 === 1'b0,
          $sformatf("in reset: trim %0d cireset %b cal %b compare %b done %b range %b ratio8 %b ratio16 %b",
                    trim, cireset, cal, compare, done, range, ratio8, ratio16));
    repeat (3) next_sample();
    rst_n = 1'b1;
    finish_calibration(16);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
