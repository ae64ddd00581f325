// Stage code of the first pipeline stage and its redundancy correction.
module stage_code (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dh,           // above +VREF/4
    input  logic       dl,           // above -VREF/4
    input  logic [8:0] back_word,    // back end, for the decision registered one clock earlier
    output logic [1:0] stage,        // D in two's complement: -1, 0, +1
    output logic       impossible,   // dh without dl
    output logic [9:0] code
);

  // DECISIONS
  logic dh_q, dl_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dh_q <= 1'b0;
      dl_q <= 1'b1;
    end else begin
      dh_q <= dh;
      dl_q <= dl;
    end
  end

  // The impossible pair counts as D = 0, the code that loses least if one comparator is wrong.
  assign stage      = (dh_q && dl_q) ? 2'b01 : (!dh_q && !dl_q) ? 2'b11 : 2'b00;
  assign impossible = dh_q & ~dl_q;

  // CORRECTION
  logic signed [11:0] sum;

  always_comb begin
    sum = $signed({3'b000, back_word});
    if (dh_q && dl_q) sum = sum + 12'sd512;
    else if (dh_q || dl_q) sum = sum + 12'sd256;
  end

  // A 9-bit word keeps the sum within 0..1023, so synthesis removes the clip. It
  // stays to hold the output range if the back end's word is widened.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= 10'd512;
    else if (sum < 0) code <= 10'd0;
    else if (sum > 12'sd1023) code <= 10'd1023;
    else code <= sum[9:0];
  end

endmodule
