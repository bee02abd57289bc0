// Wake-up sequencer and six-period schedule counter.
// While PD is high everything is cleared: RST_INT is high, DVALID is low and the schedule sits at S0.
// The fall of PD passes two synchroniser flops, after which N_BIAS clocks are counted before RST_INT
// falls, and DVALID rises four clocks after that. The one-hot schedule S0 to S5 moves one step on
// every rising CLK edge while RST_INT is low, and any state that is not one-hot returns to S0.
//
// There is no power-on reset. PD must be held high until VDDD is valid: with PD already low at
// power-up every register reaches a legal state within two clocks, but the wake count starts
// anywhere and DVALID can rise too early.

`timescale 1ns / 1ps

module seq #(
  parameter int N_BIAS = 24
) (
  input  logic CLK,
  input  logic PD,
  output logic RST_INT,
  output logic DVALID,
  output logic S0,
  output logic S1,
  output logic S2,
  output logic S3,
  output logic S4,
  output logic S5
);

  localparam int LAST = N_BIAS + 3;
  localparam int WIDTH = $clog2(LAST + 1);

  logic [1:0] release_sync;
  logic       held;
  logic [WIDTH-1:0] count;
  logic [5:0] state;

  // Release synchroniser
  always_ff @(posedge CLK or posedge PD)
    if (PD) release_sync <= 2'b11;
    else    release_sync <= {release_sync[0], 1'b0};

  assign held = release_sync[1];

  // Wake count
  // The count saturates at LAST, and any larger value left by power-up is pulled back to it.
  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      count   <= '0;
      RST_INT <= 1'b1;
      DVALID  <= 1'b0;
    end else if (held) begin
      count   <= '0;
      RST_INT <= 1'b1;
      DVALID  <= 1'b0;
    end else begin
      count   <= (count < WIDTH'(LAST)) ? count + 1'b1 : WIDTH'(LAST);
      RST_INT <= count < WIDTH'(N_BIAS - 1);
      DVALID  <= count >= WIDTH'(N_BIAS + 3);
    end

  // Schedule ring
  always_ff @(posedge CLK or posedge PD)
    if (PD)
      state <= 6'b000001;
    else if (RST_INT)
      state <= 6'b000001;
    else
      case (state)
        6'b000001: state <= 6'b000010;
        6'b000010: state <= 6'b000100;
        6'b000100: state <= 6'b001000;
        6'b001000: state <= 6'b010000;
        6'b010000: state <= 6'b100000;
        default:   state <= 6'b000001;
      endcase

  assign {S5, S4, S3, S2, S1, S0} = state;

endmodule
