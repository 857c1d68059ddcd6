// Record testbench of the model
`timescale 1ns / 1ps
module tb_record;
  import charge_pkg::*;

  logic clk = 1'b0;
  real vin = 0.0;
  logic [4:0] trim = 5'b0;
  real vout;

  string input_path, output_path;
  int input_file, output_file, periods, trim_code, index, count;
  real step_ns, value;

  elliptic_lowpass_model dut (.clk(clk), .vin(vin), .trim(trim), .vout(vout));

  initial begin
    if (!$value$plusargs("input=%s", input_path) || !$value$plusargs("output=%s", output_path))
      $fatal(1, "tb_record: +input=FILE and +output=FILE are needed");
    step_ns = real_arg("input_step_ns", 1.0);
    periods = int'(real_arg("periods", 0));
    trim_code = int'(real_arg("trim_code", 0));
    if (periods <= 0 || step_ns <= 0.0)
      $fatal(1, "tb_record: +periods and +input_step_ns must be positive");
    if (trim_code < -15 || trim_code > 15)
      $fatal(1, "tb_record: trim code %0d is outside -15 .. +15", trim_code);
    trim = {trim_code < 0, 4'(trim_code < 0 ? -trim_code : trim_code)};
    input_file = $fopen(input_path, "r");
    output_file = $fopen(output_path, "w");
    if (input_file == 0 || output_file == 0)
      $fatal(1, "tb_record: cannot open %s or %s", input_path, output_path);
  end

  // feed the input, each value from half a step before its time
  // The file holds one differential input a line, at the times k * input_step_ns, so each value is
  // held for one step centred on its time.
  initial begin
    index = 0;
    while (!$feof(input_file)) begin
      count = $fscanf(input_file, "%f\n", value);
      if (count != 1)
        $fatal(1, "tb_record: line %0d of %s is not a number", index + 1, input_path);
      vin = value;
      index = index + 1;
      #(index == 1 ? step_ns / 2.0 : step_ns);
    end
  end

  // clock, phase 1 while clk is high, from time zero
  // The output (time in ns, vout in V) is written a quarter period after the falling edge that
  // samples it, to stay clear of the model's own update at that edge.
  initial begin
    repeat (periods) begin
      clk = 1'b1;
      #50.0;
      clk = 1'b0;
      #25.0;
      $fwrite(output_file, "%.3f %.12e\n", $realtime - 25.0, vout);
      #25.0;
    end
    $fclose(output_file);
    if ((index - 0.5) * step_ns < periods * 100.0)
      $fatal(1, "tb_record: the input ends at %0.1f ns, before the record", (index - 0.5) * step_ns);
    $finish;
  end

endmodule
