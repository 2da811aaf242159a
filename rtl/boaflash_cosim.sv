// The logic for ngspice's d_cosim, built by vlnggen from Verilator
module boaflash_cosim #(
  parameter int WAKE = 16
) (
  input  logic [17:0] in_vec,
  output logic [27:0] out_word0,
  output logic [26:0] out_word1,
  output logic [26:0] out_word2
);

  // d_cosim order: in [sleep rst_n clk cmp14..cmp0], out [ready cal cal_done code3..code0 trim74..trim0]

  // The ngspice-45 shim handles ports of at most 32 bits, and Verilator groups ports
  // by C type, so the 82 output bits are split into three words of one type. The
  // words keep their declared order and d_cosim still sees a single output vector.
  // d_cosim holds every output at 0 in the operating point, so the reset state
  // (cal = 1, trims at 10000) first appears in the first time step.
  boaflash_logic #(.WAKE(WAKE)) logic_top (
    .sleep    (in_vec[17]),
    .rst_n    (in_vec[16]),
    .clk      (in_vec[15]),
    .cmp      (in_vec[14:0]),
    .ready    (out_word0[27]),
    .cal      (out_word0[26]),
    .cal_done (out_word0[25]),
    .code     (out_word0[24:21]),
    .trim     ({out_word0[20:0], out_word1, out_word2})
  );

endmodule
