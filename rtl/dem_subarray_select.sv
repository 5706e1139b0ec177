// ULSB thermometer decoder for the units of the pointed subarray.
module dem_subarray_select (
  input  logic [2:0]  ulsb,       // thermometer count, 0..7
  input  logic [2:0]  pointer,
  output logic [63:0] unit_on
);

  // Unit 7 of the pointed subarray stays on IOUTN.
  always_comb begin
    unit_on = '0;
    for (int s = 0; s < 8; s++) begin
      for (int k = 0; k < 7; k++) begin
        unit_on[8*s + k] = (pointer == 3'(s)) && (3'(k) < ulsb);
      end
    end
  end

endmodule
