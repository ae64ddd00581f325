`timescale 1ns / 1ps

module stage_code_tb;

  localparam int MAX_VECTORS = 4096;
  localparam int SHOWN = 10;  // mismatches printed in full

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dh = 1'b0;
  logic       dl = 1'b0;
  logic [8:0] back_word = '0;
  logic [1:0] stage;
  logic       impossible;
  logic [9:0] code;

  stage_code dut (.*);

  always #25 clk = ~clk;

  // VECTORS
  int dh_table [MAX_VECTORS];
  int dl_table [MAX_VECTORS];
  int back_table [MAX_VECTORS];
  int d_table [MAX_VECTORS];
  int impossible_table [MAX_VECTORS];
  int code_table [MAX_VECTORS];
  int count = 0;
  int failures = 0;

  task automatic read_vectors(input string path);
    int file, status, first, fields, line_number;
    int values [6];
    logic [8*256-1:0] text;  // $fgets of Icarus 12 takes no string

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the vectors %s", path);
    line_number = 0;
    first = $fgetc(file);
    while (first != -1) begin
      status = $ungetc(first, file);
      status = $fgets(text, file);
      line_number++;
      if (first != "#" && first != "\n") begin
        fields = $sscanf(text, "%d %d %d %d %d %d", values[0], values[1], values[2], values[3],
                         values[4], values[5]);
        if (fields != 6) $fatal(1, "%s line %0d: six fields expected, read %0d", path, line_number, fields);
        if (count == MAX_VECTORS) $fatal(1, "%s holds more than %0d vectors", path, MAX_VECTORS);
        dh_table[count] = values[0];
        dl_table[count] = values[1];
        back_table[count] = values[2];
        d_table[count] = values[3];
        impossible_table[count] = values[4];
        code_table[count] = values[5];
        count++;
      end
      first = $fgetc(file);
    end
    $fclose(file);
  endtask

  task automatic compare(input string name, input int step, input logic [9:0] seen, input logic [9:0] expected);
    if (seen !== expected) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch: vector %0d %s is %b, expected %b", step, name, seen, expected);
    end
  endtask

  // RUN
  initial begin
    string path;

    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
    read_vectors(path);
    if (count == 0) $fatal(1, "no vector read from %s", path);

    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // Decisions of vector k are registered on edge k, and its back word is applied in the cycle
    // after it, so its code appears on edge k + 1.
    for (int step = 0; step <= count; step++) begin
      if (step < count) begin
        dh = dh_table[step][0];
        dl = dl_table[step][0];
      end
      if (step > 0) back_word = back_table[step - 1][8:0];

      @(posedge clk);
      #1;
      if (step < count) begin
        compare("stage", step, {8'b0, stage}, {8'b0, d_table[step][1:0]});
        compare("impossible", step, {9'b0, impossible}, {9'b0, impossible_table[step][0]});
      end
      if (step > 0) compare("code", step - 1, code, code_table[step - 1][9:0]);
      @(negedge clk);
    end

    $display("vectors = %0d", count);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
