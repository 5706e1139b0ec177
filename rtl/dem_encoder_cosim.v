// Flat-vector wrapper of dem_encoder for the ngspice d_cosim model.
module dem_encoder_cosim (
  input  [13:0] din,         // {clk, rst_n, code[7:0], freeze, ptr[2:0]}
  output [1:0]  dout_lsb,    // dout[65:64] = lsb_on
  output [31:0] dout_high,   // dout[63:32]
  output [31:0] dout_low     // dout[31:0]
);

  // The output is split because the ngspice-45 Verilator shim reads each bit
  // with an int shift, which fails on ports wider than 32 bits. Verilator
  // lists ports by width class and then in declaration order, so d_cosim
  // still sees one 66-bit vector, dout[65] first.
  dem_encoder u_encoder (
    .clk     (din[13]),
    .rst_n   (din[12]),
    .code    (din[11:4]),
    .freeze  (din[3]),
    .ptr     (din[2:0]),
    .unit_on ({dout_high, dout_low}),
    .lsb_on  (dout_lsb)
  );

endmodule
