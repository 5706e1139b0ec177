// Random pointer and rotation source for the DEM encoder.
module dem_lfsr (
  input  logic       clk,
  input  logic       rst_n,
  output logic [2:0] pointer,   // 0..7
  output logic [2:0] rotation   // 0..6
);

  localparam logic [30:0] SEED = 31'h5A3C_96E1;
  localparam int unsigned LEAP = 15;  // fresh bits per clock, 3 for the pointer and 12 for the rotation

  logic [30:0] state;
  logic [30:0] state_next;

  // x^31 + x^28 + 1, advanced LEAP steps per clock
  // 2^31 - 1 is prime, so the leap keeps the full period.
  function automatic logic [30:0] leap(input logic [30:0] value);
    logic [30:0] result;
    result = value;
    for (int step = 0; step < LEAP; step++) begin
      result = {result[29:0], result[30] ^ result[27]};
    end
    leap = result;
  endfunction

  assign state_next = leap(state);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) state <= SEED;
    else        state <= state_next;
  end

  // OUTPUT MAPPING
  // Rotation is floor(7 * v / 4096) of a 12-bit field v, so bin 0 holds 586 values and bins 1..6 hold 585.
  assign pointer  = state[14:12];
  assign rotation = 3'(({3'b000, state[11:0]} * 15'd7) >> 12);

endmodule
