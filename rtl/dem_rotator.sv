// MSB rotator that turns on whole subarrays around the ring that skips the pointed one.
module dem_rotator (
  input  logic [2:0]  msb,        // thermometer count, 0..7
  input  logic [2:0]  pointer,
  input  logic [2:0]  rotation,   // 0..6
  output logic [63:0] unit_on
);

  logic [2:0] ring_position;
  logic [2:0] offset;
  logic       subarray_on;

  // Ring position j of subarray s is (s - pointer - 1) mod 8, which wraps to 7 for the pointed subarray.
  always_comb begin
    unit_on = '0;
    for (int s = 0; s < 8; s++) begin
      ring_position = 3'(s) - pointer - 3'd1;
      offset        = (ring_position >= rotation) ? ring_position - rotation
                                                  : ring_position + 3'd7 - rotation;
      subarray_on   = (ring_position != 3'd7) && (offset < msb);
      unit_on[8*s +: 8] = {8{subarray_on}};
    end
  end

endmodule
