// Real-number model of the caddis-nest macro, one period-averaged output sample a clock.
module caddis_nest_model #(
  parameter PARAMS = "model.params"
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] code,
  input  logic       freeze,
  input  logic [2:0] ptr,
  output real        ioutp,
  output real        ioutn
);

  localparam int ELEMENTS = 66;  // 64 units, quarter cell (64), half cell (65)

  logic [63:0] unit_on;
  logic [1:0]  lsb_on;
  logic [65:0] state = '0;       // element e on IOUTP when 1

  real period;
  real current [ELEMENTS];
  real on_delay [ELEMENTS];
  real off_delay [ELEMENTS];
  real on_charge_p [ELEMENTS];
  real on_charge_n [ELEMENTS];
  real off_charge_p [ELEMENTS];
  real off_charge_n [ELEMENTS];
  bit  loaded = 1'b0;

  dem_encoder u_encoder (
    .clk     (clk),
    .rst_n   (rst_n),
    .code    (code),
    .freeze  (freeze),
    .ptr     (ptr),
    .unit_on (unit_on),
    .lsb_on  (lsb_on)
  );

  // PARAMETER FILE
  function automatic bit finite(input real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  task automatic load();
    integer file;
    string  line;
    string  word;
    string  index_text;
    string  extra;
    int     fields;
    int     index;
    int     count;
    bit     seen [ELEMENTS];
    real    values [7];

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", PARAMS);

    // Header
    line = "";
    while (!$feof(file) && $sscanf(line, "%s", word) <= 0) begin
      if ($fgets(line, file) == 0) line = "";
    end
    fields = $sscanf(line, "%s %e %s", word, period, extra);
    if (fields != 2 || word != "period_s")
      $fatal(1, "model: %s does not begin with a period_s line", PARAMS);
    if (!finite(period) || period <= 0.0) $fatal(1, "model: period %g out of range", period);

    // Elements
    count = 0;
    foreach (seen[e]) seen[e] = 1'b0;
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      if ($sscanf(line, "%s", word) <= 0) continue;
      fields = $sscanf(line, "%s %e %e %e %e %e %e %e %s", index_text, values[0], values[1], values[2],
                       values[3], values[4], values[5], values[6], extra);
      index = index_text.atoi();
      if (fields != 8 || index_text != $sformatf("%0d", index))
        $fatal(1, "model: garbled line in %s: %s", PARAMS, line);
      if (index < 0 || index >= ELEMENTS || seen[index])
        $fatal(1, "model: element index %s out of range or repeated", index_text);
      foreach (values[i])
        if (!finite(values[i])) $fatal(1, "model: element %0d has a value that is not finite", index);
      if (values[0] <= 0.0) $fatal(1, "model: element %0d has current %g", index, values[0]);
      if (values[1] <= 0.0 || values[1] >= period || values[2] <= 0.0 || values[2] >= period)
        $fatal(1, "model: element %0d has a delay outside the period", index);
      seen[index]         = 1'b1;
      current[index]      = values[0];
      on_delay[index]     = values[1];
      off_delay[index]    = values[2];
      on_charge_p[index]  = values[3];
      on_charge_n[index]  = values[4];
      off_charge_p[index] = values[5];
      off_charge_n[index] = values[6];
      count++;
    end
    $fclose(file);
    if (count != ELEMENTS) $fatal(1, "model: %s holds %0d elements, expected %0d", PARAMS, count, ELEMENTS);
    loaded = 1'b1;
  endtask

  // PERIOD AVERAGE
  // An element whose old or new control is unknown makes both outputs NaN, so
  // that an X from the encoder shows in the currents as well as in the state.
  task automatic update(input logic [65:0] next);
    real sum_p;
    real sum_n;
    real unknown;
    sum_p   = 0.0;
    sum_n   = 0.0;
    unknown = $bitstoreal(64'h7FF8_0000_0000_0000);
    for (int e = 0; e < ELEMENTS; e++) begin
      case ({state[e], next[e]})
        2'b00: sum_n += current[e];
        2'b11: sum_p += current[e];
        2'b01: begin
          sum_p += current[e] * (period - on_delay[e]) / period + on_charge_p[e] / period;
          sum_n += current[e] * on_delay[e] / period + on_charge_n[e] / period;
        end
        2'b10: begin
          sum_p += current[e] * off_delay[e] / period + off_charge_p[e] / period;
          sum_n += current[e] * (period - off_delay[e]) / period + off_charge_n[e] / period;
        end
        default: begin
          sum_p = unknown;
          sum_n = unknown;
        end
      endcase
    end
    ioutp = sum_p;
    ioutn = sum_n;
    state = next;
  endtask

  initial begin
    if (!loaded) load();
    update('0);
  end

  // The latches are transparent while clk is high and the encoder moves on the
  // falling edge, so every control takes its new value at the rising edge.
  always @(posedge clk) begin
    if (!loaded) load();
    update({lsb_on[1], lsb_on[0], unit_on});
  end

endmodule
