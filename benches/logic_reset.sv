`timescale 1ns / 1ps
module logic_reset;

  logic       sample = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       decision = 1'b0;
  logic       ratio8_req = 1'b0;
  logic       ratio16_req = 1'b1;
  logic [4:0] trim;
  logic       cal, calhigh, cireset, compare, done, range, ratio8, ratio16;

  ennaf_cal cal_logic (.*);

  always #20 sample = ~sample;

  // toy comparator that keeps every other bit, so both branches of the search are taken
  always @(negedge sample) if (compare === 1'b1) decision <= ~decision;

  // unknown_outputs counts output ports seen unknown at least once, each reported once
  string names [9] = '{"trim", "cal", "calhigh", "cireset", "compare", "done", "range", "ratio8", "ratio16"};
  bit    seen [9];
  int    unknown = 0;

  task automatic look();
    logic unknowns [9];
    unknowns = '{$isunknown(trim), $isunknown(cal), $isunknown(calhigh), $isunknown(cireset),
                 $isunknown(compare), $isunknown(done), $isunknown(range), $isunknown(ratio8),
                 $isunknown(ratio16)};
    foreach (unknowns[k])
      if (unknowns[k] && !seen[k]) begin
        seen[k] = 1'b1;
        unknown++;
        $display("UNKNOWN %s at %0t ps", names[k], $time);
      end
  endtask

  // every edge from the first one in reset, after the registers have moved
  always @(sample) begin
    #1;
    look();
  end

  task automatic samples(input int count);
    repeat (count) @(posedge sample);
    #5;
  endtask

  initial begin
    samples(4);
    rst_n = 1'b1;
    samples(140);

    // second calibration with a ratio change on its way, reset in the middle, then a third
    start = 1'b1;
    samples(1);
    start = 1'b0;
    ratio8_req = 1'b1;
    ratio16_req = 1'b0;
    samples(60);
    #7 rst_n = 1'b0;
    #1 look();
    samples(3);
    rst_n = 1'b1;
    samples(140);
    ratio8_req = 1'b0;
    samples(6);

    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
