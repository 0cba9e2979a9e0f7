`timescale 1ns / 1ps
// ports of 32 bits at most: a wider d_cosim port stalls ngspice
module ennaf_codes (
  input  logic [0:0]  in,
  output logic [0:30] msb,
  output logic [0:5]  rest
);

  // 0: ramp, steps and sine; 1: DNL codes; 2: full scale after the reset
  parameter int mode = 0;
  // lengths as in the parameters of benches/whole.sp
  parameter int reset_samples = 4;
  parameter int ramp_samples = 32;
  parameter int hold_samples = 8;
  parameter int sine_samples = 80;

  localparam real PI = 3.141592653589793;

  int     count = 0;
  int     code = 1023;
  logic   cireset = 1'b1;
  integer log_file;
  int     dnl_codes [72];

  initial begin
    log_file = $fopen("codes.txt", "w");
    $fdisplay(log_file, "time_ns code cireset");

    // MSB transitions, bridge carries and both ends
    for (int k = 1; k < 32; k++) begin
      dnl_codes[2 * k - 2] = 32 * k - 1;
      dnl_codes[2 * k - 1] = 32 * k;
    end
    dnl_codes[62] = 0;
    dnl_codes[63] = 1023;
    dnl_codes[64] = 1;
    dnl_codes[65] = 2;
    dnl_codes[66] = 3;
    dnl_codes[67] = 4;
    dnl_codes[68] = 7;
    dnl_codes[69] = 8;
    dnl_codes[70] = 15;
    dnl_codes[71] = 16;
  end

  function automatic int pattern(int n);
    int t;
    t = n - reset_samples;
    if (mode == 1) return (n >= 1 && n < 73) ? dnl_codes[n - 1] : 512;
    if (mode == 2) return 1023;
    if (t < 0) return 0;
    if (t < ramp_samples) return (t * 1023) / (ramp_samples - 1);
    t -= ramp_samples;
    if (t < hold_samples) return 1023;
    t -= hold_samples;
    if (t < hold_samples) return 0;
    t -= hold_samples;
    if (t < hold_samples) return 1023;
    t -= hold_samples;
    return $rtoi(511.5 + 511.5 * $sin(2.0 * PI * t / sine_samples) + 0.5);
  endfunction

  // codes move on the rising edge of sample, like the baseband's
  always @(posedge in[0]) begin
    code    <= pattern(count);
    cireset <= (mode == 1) ? 1'b0 : (count < reset_samples);
    count   <= count + 1;
    $fdisplay(log_file, "%0.3f %0d %0d", $realtime, pattern(count), (mode == 1) ? 0 : (count < reset_samples));
    $fflush(log_file);
  end

  always_comb begin
    for (int i = 0; i < 31; i++) msb[i] = ((code >> 5) > i);
    for (int i = 0; i < 5; i++) rest[i] = code[i];
    rest[5] = cireset;
  end

endmodule
