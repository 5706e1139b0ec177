// Self-checking Icarus testbench for dem_encoder.
`timescale 1ns/1ps

module encoder_tb;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [7:0]  code = '0;
  logic        freeze = 1'b1;
  logic [2:0]  ptr = '0;
  logic [63:0] unit_on;
  logic [1:0]  lsb_on;

  int passed = 0;
  int failed = 0;

  dem_encoder dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .code    (code),
    .freeze  (freeze),
    .ptr     (ptr),
    .unit_on (unit_on),
    .lsb_on  (lsb_on)
  );

  always #5 clk = ~clk;  // 100 MHz, falling edges at 5, 15, 25 ns

  // REFERENCE MAPPING
  function automatic logic [65:0] expected(input logic [7:0] value, input int pointer, input int rotation);
    logic [65:0] result = '0;
    int subarray;
    for (int i = 0; i < value[7:5]; i++) begin
      subarray = (pointer + 1 + (rotation + i) % 7) % 8;
      for (int k = 0; k < 8; k++) result[8*subarray + k] = 1'b1;
    end
    for (int k = 0; k < value[4:2]; k++) result[8*pointer + k] = 1'b1;
    result[64] = value[0];
    result[65] = value[1];
    return result;
  endfunction

  function automatic int weight(input logic [63:0] units, input logic [1:0] cells);
    int sum = 2 * cells[1] + cells[0];
    for (int i = 0; i < 64; i++) sum += 4 * units[i];
    return sum;
  endfunction

  task automatic check(input bit condition, input string message);
    if (condition) passed++;
    else begin
      failed++;
      if (failed <= 20) $display("FAIL at %0t: %s", $realtime, message);
    end
  endtask

  // Apply a code half a cycle ahead of the falling edge and return the outputs
  // 1 ns after that edge, along with the pointer and rotation that edge used.
  task automatic cycle(input logic [7:0] value, output logic [65:0] outputs,
                       output int pointer, output int rotation);
    @(posedge clk);
    code = value;
    #4;
    pointer  = dut.pointer;
    rotation = dut.rotation;
    @(negedge clk);
    #1;
    check((^{lsb_on, unit_on}) !== 1'bx, "unknown output");
    outputs = {lsb_on, unit_on};
  endtask

  logic [65:0] outputs;
  logic [65:0] before_rise;
  int pointer, rotation;
  int pointer_changes;
  int pointer_histogram [8];
  int rotation_histogram [7];
  int previous_pointer;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // RESET
    #12;
    check({lsb_on, unit_on} === '0, "outputs not zero in reset");
    check(dut.u_lfsr.state === dut.u_lfsr.SEED, "LFSR not at its seed in reset");
    #8 rst_n = 1'b1;  // released at 20 ns, between falling edges

    // FROZEN SWEEP
    freeze = 1'b1;
    for (int p = 0; p < 8; p++) begin
      ptr = 3'(p);
      for (int c = 0; c < 256; c++) begin
        cycle(8'(c), outputs, pointer, rotation);
        check(weight(outputs[63:0], outputs[65:64]) == c,
              $sformatf("frozen weight %0d for code %0d ptr %0d", weight(outputs[63:0], outputs[65:64]), c, p));
        check(outputs === expected(8'(c), p, 0),
              $sformatf("frozen mapping for code %0d ptr %0d: %h", c, p, outputs));
      end
    end

    // LATENCY
    // Outputs must hold through the rising edge and change only after the falling one.
    ptr = 3'd3;
    cycle(8'd0, outputs, pointer, rotation);
    @(posedge clk);
    code = 8'd255;
    before_rise = {lsb_on, unit_on};
    #4.9;
    check({lsb_on, unit_on} === before_rise, "outputs moved before the falling edge");
    @(negedge clk);
    #1;
    check({lsb_on, unit_on} === expected(8'd255, 3, 0), "code 255 missing one falling edge later");

    // DEM RUNNING
    freeze = 1'b0;
    pointer_changes = 0;
    previous_pointer = -1;
    for (int n = 0; n < 400; n++) begin
      cycle(8'($urandom_range(255)), outputs, pointer, rotation);
      check(rotation >= 0 && rotation <= 6, $sformatf("rotation %0d out of range", rotation));
      check(weight(outputs[63:0], outputs[65:64]) == code,
            $sformatf("weight %0d for code %0d", weight(outputs[63:0], outputs[65:64]), code));
      check(outputs === expected(code, pointer, rotation),
            $sformatf("mapping for code %0d p %0d r %0d", code, pointer, rotation));
      check(outputs[8*pointer + 7] === 1'b0, "unit 7 of the pointed subarray on");
      if (pointer != previous_pointer && previous_pointer >= 0) pointer_changes++;
      previous_pointer = pointer;
      pointer_histogram[pointer]++;
      if (rotation <= 6) rotation_histogram[rotation]++;
    end
    check(pointer_changes > 300, $sformatf("pointer moved only %0d times", pointer_changes));
    foreach (pointer_histogram[i]) check(pointer_histogram[i] > 20, $sformatf("pointer %0d drawn %0d times", i, pointer_histogram[i]));
    foreach (rotation_histogram[i]) check(rotation_histogram[i] > 20, $sformatf("rotation %0d drawn %0d times", i, rotation_histogram[i]));
    $display("pointer moved on %0d of 399 clocks", pointer_changes);
    $display("pointer counts  %0d %0d %0d %0d %0d %0d %0d %0d", pointer_histogram[0], pointer_histogram[1],
             pointer_histogram[2], pointer_histogram[3], pointer_histogram[4], pointer_histogram[5],
             pointer_histogram[6], pointer_histogram[7]);
    $display("rotation counts %0d %0d %0d %0d %0d %0d %0d", rotation_histogram[0], rotation_histogram[1],
             rotation_histogram[2], rotation_histogram[3], rotation_histogram[4], rotation_histogram[5],
             rotation_histogram[6]);

    // ASYNCHRONOUS RESET
    @(posedge clk);
    #2 rst_n = 1'b0;
    #0.5;
    check({lsb_on, unit_on} === '0, "reset did not clear the outputs at once");
    check(dut.u_lfsr.state === dut.u_lfsr.SEED, "reset did not reload the seed");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
