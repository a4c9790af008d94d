// Co-simulation top of the wake-up sequencer

`timescale 1ns / 1ps

module wake_seq_cosim (
    input  logic PD,
    input  logic SCLK,
    input  logic WCLK,
    output logic EN_BIAS,
    output logic OSC_EN,
    output logic EN_OTA,
    output logic SMP,
    output logic EN_OUT
);

  // Hold PD low for the first picosecond
  // ivlng sets the inputs before any process waits on them, so a PD that
  // starts high would never give the reset its edge.
  logic starting = 1'b1;
  initial #0.001 starting = 1'b0;

  wake_seq sequencer (
      .PD     (PD && !starting),
      .SCLK   (SCLK),
      .WCLK   (WCLK),
      .EN_BIAS(EN_BIAS),
      .OSC_EN (OSC_EN),
      .EN_OTA (EN_OTA),
      .SMP    (SMP),
      .EN_OUT (EN_OUT)
  );

endmodule
