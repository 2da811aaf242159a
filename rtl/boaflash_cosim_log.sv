// The 31-comparator logic for ngspice's d_cosim, built by vlnggen from Verilator
module boaflash_cosim_log #(
  parameter int WAKE = 16
) (
  input  logic [11:0] in_word0,
  input  logic [10:0] in_word1,
  input  logic [10:0] in_word2,
  output logic [27:0] out_word0,
  output logic [26:0] out_word1,
  output logic [26:0] out_word2,
  output logic [26:0] out_word3,
  output logic [26:0] out_word4,
  output logic [26:0] out_word5
);

  // d_cosim order: in [sleep rst_n clk cmp30..cmp0], out [ready cal cal_done code4..code0 trim154..trim0]

  // The ngspice-45 shim handles ports of at most 32 bits, and Verilator groups ports
  // by C type, so the 34 input bits are split into three words of one type and the
  // 162 output bits into six. The words keep their declared order and d_cosim still
  // sees a single input and a single output vector. d_cosim holds every output at 0
  // in the operating point, so the reset state (cal = 1, trims at 10000) first
  // appears in the first time step.
  boaflash_logic #(.COMPARATORS(31), .WAKE(WAKE)) logic_top (
    .sleep    (in_word0[11]),
    .rst_n    (in_word0[10]),
    .clk      (in_word0[9]),
    .cmp      ({in_word0[8:0], in_word1, in_word2}),
    .ready    (out_word0[27]),
    .cal      (out_word0[26]),
    .cal_done (out_word0[25]),
    .code     (out_word0[24:20]),
    .trim     ({out_word0[19:0], out_word1, out_word2, out_word3, out_word4, out_word5})
  );

endmodule
