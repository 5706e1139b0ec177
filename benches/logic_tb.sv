// Self-checking logic bench of dem_encoder inside the caddis_nest model, with the reset test.
`timescale 1ns/1ps

module logic_tb;

  localparam real LSB = 7.8125e-6;
  localparam int  DEM_CLOCKS = 4000;
  localparam int  RESET_WINDOW = 16;      // clocks watched after each reset release

  logic       clk = 1'b1;
  logic       rst_n;
  logic [7:0] code;
  logic       freeze;
  logic [2:0] ptr;
  real        ioutp;
  real        ioutn;

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  caddis_nest_model #(.PARAMS("logic.params")) dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .code   (code),
    .freeze (freeze),
    .ptr    (ptr),
    .ioutp  (ioutp),
    .ioutn  (ioutn)
  );

  always #5 clk = ~clk;  // rising edges at 10, 20, 30 ns, falling edges in between

  // REFERENCE MAPPING
  // Written from the code mapping table, not from the rotator's ring arithmetic.
  function automatic logic [65:0] mapping(input logic [7:0] value, input int pointer, input int rotation);
    logic [65:0] result;
    int ring [7];
    result = '0;
    for (int j = 0; j < 7; j++) ring[j] = (pointer + 1 + j) % 8;
    for (int i = 0; i < value[7:5]; i++)
      for (int k = 0; k < 8; k++) result[8 * ring[(rotation + i) % 7] + k] = 1'b1;
    for (int k = 0; k < value[4:2]; k++) result[8 * pointer + k] = 1'b1;
    result[64] = value[0];
    result[65] = value[1];
    return result;
  endfunction

  function automatic int weight(input logic [65:0] controls);
    int sum;
    sum = controls[64] + 2 * controls[65];
    for (int e = 0; e < 64; e++) sum += 4 * controls[e];
    return sum;
  endfunction

  function automatic bit is_nan(input real value);
    return value != value;
  endfunction

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t: %s", $realtime, message);
    end
  endtask

  // Only the pointed subarray may be partly on, with units 0 to ULSB - 1 and never unit 7.
  task automatic check_segments(input logic [65:0] controls, input logic [7:0] value, input int pointer);
    int full;
    int partial;
    logic [7:0] units;
    full = 0;
    partial = 0;
    for (int s = 0; s < 8; s++) begin
      units = controls[8*s +: 8];
      if (units == 8'hFF) full++;
      else if (units != 8'h00) begin
        partial++;
        check(s == pointer, $sformatf("subarray %0d partly on with pointer %0d, code %0d", s, pointer, value));
        check(units == 8'((1 << value[4:2]) - 1), $sformatf("subarray %0d units %b for code %0d", s, units, value));
      end
    end
    check(full == value[7:5], $sformatf("%0d whole subarrays on for code %0d", full, value));
    check(partial <= 1, $sformatf("%0d subarrays partly on for code %0d", partial, value));
    check(controls[8*pointer + 7] === 1'b0, $sformatf("unit 7 of pointed subarray %0d on", pointer));
  endtask

  // One clock: inputs go in just after a rising edge, the encoder registers them on
  // the falling edge, and the model's latches pass them at the next rising edge.
  logic [65:0] encoder_out;
  logic [65:0] model_state;
  int          drawn_pointer;
  int          drawn_rotation;

  task automatic clock(input logic [7:0] value, input logic frozen, input logic [2:0] pointer);
    code   = value;
    freeze = frozen;
    ptr    = pointer;
    #4;
    drawn_pointer  = dut.u_encoder.u_lfsr.pointer;
    drawn_rotation = dut.u_encoder.u_lfsr.rotation;
    @(negedge clk);
    #1;
    encoder_out = {dut.lsb_on, dut.unit_on};
    @(posedge clk);
    #0.5;
    model_state = dut.state;
  endtask

  task automatic check_clock(input logic [7:0] value, input int pointer, input int rotation);
    logic [65:0] expected;
    expected = mapping(value, pointer, rotation);
    check(!$isunknown(encoder_out) && !$isunknown(model_state) && !is_nan(ioutp) && !is_nan(ioutn),
          $sformatf("unknown output for code %0d", value));
    check(encoder_out === expected,
          $sformatf("encoder %h for code %0d p %0d r %0d, expected %h", encoder_out, value, pointer, rotation, expected));
    check(model_state === encoder_out, "model state differs from the encoder outputs");
    check(weight(model_state) == value, $sformatf("IOUTP carries %0d LSB for code %0d", weight(model_state), value));
    check_segments(model_state, value, pointer);
  endtask

  // RESET TEST
  // Counts unknown output bits and NaN currents on every clock of the window.
  task automatic count_unknowns();
    logic [65:0] outputs;
    outputs = {dut.lsb_on, dut.unit_on};
    for (int e = 0; e < 66; e++) begin
      if ($isunknown(outputs[e])) reset_unknowns++;
      if ($isunknown(dut.state[e])) reset_unknowns++;
    end
    if (is_nan(ioutp)) reset_unknowns++;
    if (is_nan(ioutn)) reset_unknowns++;
  endtask

  task automatic watch_reset(input int clocks);
    for (int n = 0; n < clocks; n++) begin
      @(negedge clk);
      #1 count_unknowns();
      @(posedge clk);
      #0.5 count_unknowns();
    end
  endtask

  int pointer_count [8];
  int rotation_count [7];
  logic [7:0] value;
  int held;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // POWER-UP RESET
    // Inputs stay unknown while reset is low and are driven only before its release.
    rst_n  = 1'bx;
    code   = 'x;
    freeze = 1'bx;
    ptr    = 'x;
    #1 rst_n = 1'b0;
    @(posedge clk);
    #0.5;
    count_unknowns();
    check({dut.lsb_on, dut.unit_on} === '0 && dut.state === '0, "outputs not cleared in reset");
    watch_reset(3);
    code   = 8'd0;
    freeze = 1'b1;
    ptr    = 3'd0;
    rst_n  = 1'b1;
    watch_reset(RESET_WINDOW);

    // FROZEN SWEEP
    // Each code is held for two clocks, so the second sample is the static current.
    for (int p = 0; p < 8; p++) begin
      for (int c = 0; c < 256; c++) begin
        for (int repeat_index = 0; repeat_index < 2; repeat_index++) begin
          clock(8'(c), 1'b1, 3'(p));
          check_clock(8'(c), p, 0);
        end
        check(ioutp > (c - 1e-6) * LSB && ioutp < (c + 1e-6) * LSB,
              $sformatf("IOUTP %g A for code %0d", ioutp, c));
        check(ioutn > (259 - c - 1e-6) * LSB && ioutn < (259 - c + 1e-6) * LSB,
              $sformatf("IOUTN %g A for code %0d", ioutn, c));
      end
    end

    // DEM RUNNING
    // FREEZE is raised for a stretch now and then, and the frozen mapping must hold
    // from the first code that goes in with it.
    held = 0;
    for (int n = 0; n < DEM_CLOCKS; n++) begin
      value = 8'($urandom_range(255));
      if (n % 400 == 200) held = 5 + n % 7;
      if (held > 0) begin
        clock(value, 1'b1, 3'(n % 8));
        check_clock(value, n % 8, 0);
        held--;
      end else begin
        clock(value, 1'b0, 3'(n % 8));
        check(drawn_rotation >= 0 && drawn_rotation <= 6, $sformatf("rotation %0d out of range", drawn_rotation));
        check_clock(value, drawn_pointer, drawn_rotation);
        pointer_count[drawn_pointer]++;
        if (drawn_rotation <= 6) rotation_count[drawn_rotation]++;
      end
    end
    foreach (pointer_count[i]) check(pointer_count[i] > 0, $sformatf("pointer %0d never drawn", i));
    foreach (rotation_count[i]) check(rotation_count[i] > 0, $sformatf("rotation %0d never drawn", i));

    // RESET IN OPERATION
    // Asserted between edges, it must clear the encoder at once and the model at the next rising edge.
    clock(8'd255, 1'b0, 3'd0);
    #2 rst_n = 1'b0;
    #0.5 check({dut.lsb_on, dut.unit_on} === '0, "reset did not clear the encoder at once");
    @(posedge clk);
    #0.5;
    check(dut.state === '0, "reset did not reach the model at the next rising edge");
    count_unknowns();
    watch_reset(2);
    rst_n = 1'b1;
    watch_reset(RESET_WINDOW);

    $display("pointer counts  %0d %0d %0d %0d %0d %0d %0d %0d", pointer_count[0], pointer_count[1],
             pointer_count[2], pointer_count[3], pointer_count[4], pointer_count[5], pointer_count[6],
             pointer_count[7]);
    $display("rotation counts %0d %0d %0d %0d %0d %0d %0d", rotation_count[0], rotation_count[1],
             rotation_count[2], rotation_count[3], rotation_count[4], rotation_count[5], rotation_count[6]);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
