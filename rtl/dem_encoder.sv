// Nested-segment DEM encoder for the caddis-nest switch array.
module dem_encoder (
  input  logic        clk,        // registers use the falling edge
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic        freeze,
  input  logic [2:0]  ptr,
  output logic [63:0] unit_on,    // index 8*s + k is unit k of subarray s
  output logic [1:0]  lsb_on      // [1] half cell, [0] quarter cell
);

  logic [2:0]  random_pointer;
  logic [2:0]  random_rotation;
  logic [2:0]  pointer;
  logic [2:0]  rotation;
  logic [63:0] msb_on;
  logic [63:0] ulsb_on;

  dem_lfsr u_lfsr (
    .clk      (clk),
    .rst_n    (rst_n),
    .pointer  (random_pointer),
    .rotation (random_rotation)
  );

  // Test mode
  assign pointer  = freeze ? ptr  : random_pointer;
  assign rotation = freeze ? 3'd0 : random_rotation;

  dem_rotator u_rotator (
    .msb      (code[7:5]),
    .pointer  (pointer),
    .rotation (rotation),
    .unit_on  (msb_on)
  );

  dem_subarray_select u_select (
    .ulsb     (code[4:2]),
    .pointer  (pointer),
    .unit_on  (ulsb_on)
  );

  dem_delay_equalizer u_equalizer (
    .clk      (clk),
    .rst_n    (rst_n),
    .msb_on   (msb_on),
    .ulsb_on  (ulsb_on),
    .lsb      (code[1:0]),
    .unit_on  (unit_on),
    .lsb_on   (lsb_on)
  );

endmodule
