// Output register bank that launches every switch control on the same falling edge.
module dem_delay_equalizer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] msb_on,
  input  logic [63:0] ulsb_on,
  input  logic [1:0]  lsb,
  output logic [63:0] unit_on,
  output logic [1:0]  lsb_on
);

  // The MSB and ULSB sets never share a unit, so they are merged ahead of the
  // flops. Every output then comes straight from a flop and cannot glitch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      unit_on <= '0;
      lsb_on  <= '0;
    end else begin
      unit_on <= msb_on | ulsb_on;
      lsb_on  <= lsb;
    end
  end

endmodule
