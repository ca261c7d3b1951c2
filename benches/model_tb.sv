`timescale 1ns / 1fs

// Drives the channel model with a tone and writes its output at a fixed interval.
module model_tb;

  parameter real GAIN          = -9.95;
  parameter real F_LOW         = 10.0;
  parameter real F_HIGH        = 47.0e3;
  parameter real SQUARE        = 0.0;
  parameter real CUBIC         = 0.0;
  parameter real NOISE_WHITE   = 2.5e-6;
  parameter real NOISE_FLICKER = 0.0;
  parameter real NOISE_LOW     = 0.0;
  parameter real VCM           = 0.72;
  parameter real STEP          = 1.0e-6;
  parameter int  SEED          = 1;
  parameter bit  NOISE_ON      = 1'b0;

  localparam real PI = 3.14159265358979;

  real  plate;
  logic settle_n;
  real  out;

  megcharge #(
    .GAIN(GAIN), .F_LOW(F_LOW), .F_HIGH(F_HIGH), .SQUARE(SQUARE), .CUBIC(CUBIC),
    .NOISE_WHITE(NOISE_WHITE), .NOISE_FLICKER(NOISE_FLICKER), .NOISE_LOW(NOISE_LOW),
    .VCM(VCM), .STEP(STEP),
    .SEED(SEED), .NOISE_ON(NOISE_ON)
  ) dut (
    .plate(plate), .settle_n(settle_n), .out(out)
  );

  real   frequency, amplitude, start, interval;
  int    samples;
  string path;

  function automatic real plusarg_real(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model_tb: +%s is missing", name);
    return value;
  endfunction

  // STIMULUS
  // The plate takes each new value half a step ahead of the model's update that reads it.
  initial begin
    frequency = plusarg_real("frequency");
    amplitude = plusarg_real("amplitude");
    start     = plusarg_real("start");
    interval  = plusarg_real("interval");
    if (!$value$plusargs("samples=%d", samples) || samples < 1)
      $fatal(1, "model_tb: +samples is missing or not positive");
    if (!$value$plusargs("file=%s", path)) $fatal(1, "model_tb: +file is missing");

    settle_n = 1'b1;
    plate = 0.0;
    #(STEP * 0.5e9);
    forever begin
      plate = amplitude * $sin(2.0 * PI * frequency * ($realtime * 1.0e-9 + STEP * 0.5));
      #(STEP * 1.0e9);
    end
  end

  // RECORD
  // Samples are taken a quarter step after the model's update at the same time.
  initial begin
    int file;
    #1;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    $fwrite(file, "time out\n");
    #((start + STEP * 0.25) * 1.0e9 - 1);
    repeat (samples) begin
      $fwrite(file, "%.9e %.12e\n", $realtime * 1.0e-9 - STEP * 0.25, out);
      #(interval * 1.0e9);
    end
    $fclose(file);
    $finish;
  end

endmodule
