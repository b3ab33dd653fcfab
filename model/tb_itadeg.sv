// itadeg model testbench, THD stimulus

`timescale 1ns / 1ps

module tb_itadeg;

  // model parameters: the typical fit, as in the model's header; the model bench passes each corner's fit
  parameter real GAIN    = 9.9688;
  parameter real A3      = -1.7242;
  parameter real VOS     = 0.0;
  parameter real POLE_HZ = 4.2248e6;
  parameter real VN      = 17.51e-9;
  parameter integer NOISE = 0;
  parameter integer SEED  = 1;
  parameter integer HEADER = 0;

  // stimulus as in the thd bench: each leg moves by VD/4, so the difference peaks at VD/2
  parameter real VDD      = 3.3;
  parameter real VCM      = 1.3;
  parameter real VD       = 0.1;
  parameter real FREQ     = 10.0e3;
  parameter real START_NS = 200.0e3;
  parameter real STOP_NS  = 600.0e3;
  parameter real RECORD_NS = 50.0;
  parameter real EN_DELAY_NS = 1000.0;

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 5.0;

  real vdd_pin = VDD;
  real vss_pin = 0.0;
  real inp = VCM;
  real inn = VCM;
  real en = 0.0;
  real outp;
  real outn;
  real phase;
  integer record;
  string record_name;

  // HEADER 1 keeps the model's own header values of GAIN, A3, VOS, POLE_HZ and VN
  generate
    if (HEADER != 0) begin : shipped
      itadeg #(
        .STEP_NS(STEP_NS), .NOISE(NOISE), .SEED(SEED)
      ) dut (
        .VDD(vdd_pin), .VSS(vss_pin), .INP(inp), .INN(inn), .EN(en),
        .OUTP(outp), .OUTN(outn)
      );
    end else begin : fitted
      itadeg #(
        .GAIN(GAIN), .A3(A3), .VOS(VOS), .POLE_HZ(POLE_HZ), .VN(VN),
        .STEP_NS(STEP_NS), .NOISE(NOISE), .SEED(SEED)
      ) dut (
        .VDD(vdd_pin), .VSS(vss_pin), .INP(inp), .INN(inn), .EN(en),
        .OUTP(outp), .OUTN(outn)
      );
    end
  endgenerate

  // drive the inputs 1 ns after each model step, so the model never races them
  initial begin
    #1.0;
    forever begin
      phase = 2.0 * PI * FREQ * $realtime * 1.0e-9;
      inp = VCM + 0.25 * VD * $sin(phase);
      inn = VCM - 0.25 * VD * $sin(phase);
      #(STEP_NS);
    end
  end

  // enable after 1 us as in the bench
  initial begin
    #(EN_DELAY_NS) en = VDD;
  end

  // write time and differential output over the kept periods
  initial begin
    if (!$value$plusargs("record=%s", record_name))
      record_name = "model_out.txt";
    record = $fopen(record_name, "w");
    if (record == 0) begin
      $display("tb_itadeg: cannot open %s", record_name);
      $finish;
    end
    $fdisplay(record, "time vout");
    #(START_NS + 3.0);
    while ($realtime <= STOP_NS + 3.0) begin
      $fdisplay(record, "%.9e %.12e", ($realtime - 3.0) * 1.0e-9, outp - outn);
      #(RECORD_NS);
    end
    $fclose(record);
    $display("tb_itadeg: wrote %s", record_name);
    $finish;
  end

endmodule
