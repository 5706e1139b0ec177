// Dump of dem_encoder's 66 controls for every code and pointer with FREEZE high.
`timescale 1ns/1ps

module frozen_decoder_tb;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [7:0]  code = '0;
  logic [2:0]  ptr = '0;
  logic [63:0] unit_on;
  logic [1:0]  lsb_on;

  dem_encoder dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .code    (code),
    .freeze  (1'b1),
    .ptr     (ptr),
    .unit_on (unit_on),
    .lsb_on  (lsb_on)
  );

  always #5 clk = ~clk;  // falling edges at 5, 15, 25 ns

  // Inputs move on the rising edge and are taken by the register on the next
  // falling edge, so each line is printed 1 ns after that falling edge.
  initial begin
    #12 rst_n = 1'b1;
    for (int p = 0; p < 8; p++) begin
      for (int c = 0; c < 256; c++) begin
        @(posedge clk);
        ptr  = 3'(p);
        code = 8'(c);
        @(negedge clk);
        #1;
        $display("%0d %0d %b", p, c, {lsb_on, unit_on});
      end
    end
    $display("done");
    $finish(0);
  end

endmodule
