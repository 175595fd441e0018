// Conversions of juris_sar and juris_adc_model, with DC inputs from a file or a sine.
// The half period of 7.8125 ns needs femtoseconds; at 1 ps it rounds up and the sine drifts off its bin.
`timescale 1ns/1fs
module juris_adc_model_tb;

  localparam real PERIOD = 15.625;     // ns, 64 MHz
  localparam real INPUT_STEP = 0.125;  // ns, sine update while tracking
  localparam real PI = 3.14159265358979323846;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sample, cmp_clk, cmp, valid;
  logic [9:0] dp, dn, code;
  logic [4:0] trim;
  real        vinp, vinn;

  juris_sar sar (.clk, .rst_n, .cmp, .sample, .cmp_clk, .dp, .dn, .code, .valid);
  juris_adc_model model (.vinp, .vinn, .sample, .cmp_clk, .dp, .dn, .trim, .cmp);

  always #(PERIOD / 2) clk = ~clk;

  // SETTINGS
  string  codes_name, inputs_name;
  integer count, trim_code, written, codes_file, inputs_file;
  real    vcm, amplitude, frequency_hz, phase, level;
  logic   sine;

  initial begin
    if (!$value$plusargs("codes=%s", codes_name)) $fatal(1, "juris_adc_model_tb: +codes=FILE is missing");
    if (!$value$plusargs("count=%d", count) || count < 1) $fatal(1, "juris_adc_model_tb: +count=N is missing");
    if (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 31)
      $fatal(1, "juris_adc_model_tb: +trim=0..31 is missing");
    if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "juris_adc_model_tb: +vcm=V is missing");
    sine = $value$plusargs("amplitude=%f", amplitude);
    if (sine && (!$value$plusargs("frequency=%f", frequency_hz) || !$value$plusargs("phase=%f", phase)))
      $fatal(1, "juris_adc_model_tb: a sine needs +frequency=HZ and +phase=RAD");
    if (!sine && !$value$plusargs("inputs=%s", inputs_name))
      $fatal(1, "juris_adc_model_tb: give +inputs=FILE or +amplitude=V");
    trim = trim_code[4:0];
    codes_file = $fopen(codes_name, "w");
    if (codes_file == 0) $fatal(1, "juris_adc_model_tb: cannot write %s", codes_name);
    if (!sine) begin
      inputs_file = $fopen(inputs_name, "r");
      if (inputs_file == 0) $fatal(1, "juris_adc_model_tb: cannot open %s", inputs_name);
      next_input();
    end else begin
      set_sine();
    end
    written = 0;
    #(3 * PERIOD) rst_n = 1'b1;
  end

  // INPUTS
  task automatic next_input;
    if ($fscanf(inputs_file, "%f\n", level) != 1) $fatal(1, "juris_adc_model_tb: %s ran out of inputs", inputs_name);
    vinp = vcm + level / 2;
    vinn = vcm - level / 2;
  endtask

  task automatic set_sine;
    level = amplitude * $sin(2.0 * PI * frequency_hz * $realtime * 1.0e-9 + phase);
    vinp = vcm + level / 2;
    vinn = vcm - level / 2;
  endtask

  // A DC input changes once its sample is taken, long before the next track starts. Reset is
  // checked because SAMPLE leaving X at time zero also counts as a falling edge.
  integer taken = 0;
  always @(negedge sample) if (rst_n) begin
    taken = taken + 1;
    if (!sine && taken < count) next_input();
  end

  always @(posedge sample) if (sine)
    while (sample) begin
      set_sine();
      #(INPUT_STEP);
    end

  // CODES
  always @(posedge clk) if (rst_n && valid) begin
    $fdisplay(codes_file, "%0d", code);
    written = written + 1;
    if (written == count) begin
      $fclose(codes_file);
      $finish;
    end
  end

endmodule
