// Reset test of seq: every register and input starts unknown, then PD is asserted

`timescale 1ns / 1ps

module seq_reset;

  localparam time PERIOD = 50;

  logic CLK = 1'b0;
  logic PD = 1'bx;
  logic RST_INT, DVALID, S0, S1, S2, S3, S4, S5;
  wire [7:0] outputs = {RST_INT, DVALID, S0, S1, S2, S3, S4, S5};
  logic [7:0] unknown = '0;
  string names[8] = '{"RST_INT", "DVALID", "S0", "S1", "S2", "S3", "S4", "S5"};

  seq dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  task automatic sample(input string when);
    logic level;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      level = outputs[7 - bit_index];
      if (level !== 1'b0 && level !== 1'b1 && !unknown[7 - bit_index]) begin
        unknown[7 - bit_index] = 1'b1;
        $display("UNKNOWN %s %s at %0t (outputs %b)", names[bit_index], when, $time, outputs);
      end
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Clock runs while PD is still unknown
    repeat (3) @(posedge CLK);

    // Asserted between edges, so that only the asynchronous clear acts
    #(PERIOD / 4);
    PD = 1'b1;
    #2;
    sample("with PD asserted, before any edge");
    repeat (3) begin
      @(posedge CLK);
      #2;
      sample("with PD held");
    end

    // Released, and run past DVALID
    #(PERIOD / 4);
    PD = 1'b0;
    repeat (40) begin
      @(posedge CLK);
      #2;
      sample("after the release");
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
