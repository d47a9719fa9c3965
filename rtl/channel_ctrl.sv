module channel_ctrl #(
  parameter int unsigned HOLD_CYCLES  = 256,
  parameter int unsigned READY_CYCLES = 320
) (
  input  logic clk,
  input  logic en,
  input  logic range_2m,
  input  logic trim0,
  input  logic trim1,
  input  logic trim2,
  input  logic trim3,
  output logic hold,
  output logic ready,
  output logic range_q,
  output logic trim_q0,
  output logic trim_q1,
  output logic trim_q2,
  output logic trim_q3
);

  localparam int unsigned COUNT_BITS = $clog2(READY_CYCLES + 1);

  logic en_meta;
  logic en_sync;
  logic [COUNT_BITS-1:0] count;

  // en is asynchronous, so it clears the synchroniser directly and the rest of the
  // logic only through en_sync, whose release is aligned to clk
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // settings follow the pins until en_sync rises, then stay
  always_latch begin
    if (!en_sync) begin
      range_q = range_2m;
      {trim_q3, trim_q2, trim_q1, trim_q0} = {trim3, trim2, trim1, trim0};
    end
  end

  // hold and ready sequence
  always_ff @(posedge clk or negedge en_sync) begin
    if (!en_sync)
      count <= '0;
    else if (!ready)
      count <= count + 1'b1;
  end

  // both thresholds are decoded from the counter, which stops at READY_CYCLES
  assign hold  = count < COUNT_BITS'(HOLD_CYCLES);
  assign ready = count == COUNT_BITS'(READY_CYCLES);

endmodule
