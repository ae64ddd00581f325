`timescale 1ns / 1ps

module stage_code_reset_tb;

  localparam int CLOCKS_AFTER = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       dh = 1'b1;
  logic       dl = 1'b1;
  logic [8:0] back_word = 9'h1ff;
  logic [1:0] stage;
  logic       impossible;
  logic [9:0] code;

  stage_code dut (.*);

  int unknown = 0;

  task automatic count_unknown;
    logic [12:0] outputs;

    outputs = {stage, impossible, code};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
  endtask

  initial begin
    // ASYNCHRONOUS RESET, CLOCK STILL
    #5 rst_n = 1'b0;
    #5 count_unknown();

    // CLOCKED RESET
    fork
      forever #25 clk = ~clk;
    join_none
    repeat (2) @(posedge clk);
    #1 count_unknown();

    // RELEASE
    @(negedge clk);
    rst_n = 1'b1;
    repeat (CLOCKS_AFTER) begin
      @(posedge clk);
      #1 count_unknown();
      @(negedge clk);
      {dh, dl} = {dl, ~dh};
      back_word = back_word + 9'd97;
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
