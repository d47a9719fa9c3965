`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, and the first node listed in the deck is the top bit
module channel_ctrl_cosim (
  input  wire [6:0] inputs,
  output wire [6:0] outputs
);

  wire clk, en, range_2m, trim0, trim1, trim2, trim3;
  wire hold, ready, range_q, trim_q0, trim_q1, trim_q2, trim_q3;

  assign {clk, en, range_2m, trim0, trim1, trim2, trim3} = inputs;
  assign outputs = {hold, ready, range_q, trim_q0, trim_q1, trim_q2, trim_q3};

  channel_ctrl gates (
    .clk(clk), .en(en), .range_2m(range_2m),
    .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3),
    .hold(hold), .ready(ready), .range_q(range_q),
    .trim_q0(trim_q0), .trim_q1(trim_q1), .trim_q2(trim_q2), .trim_q3(trim_q3)
  );

endmodule
