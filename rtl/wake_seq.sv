// Wake-up sequencer

`timescale 1ns / 1ps

module wake_seq (
    input  logic PD,
    input  logic SCLK,
    input  logic WCLK,
    output logic EN_BIAS,
    output logic OSC_EN,
    output logic EN_OTA,
    output logic SMP,
    output logic EN_OUT
);

  // Step codes hold EN_OTA, the wake sample and EN_OUT in bits 0 to 2, so
  // those outputs come straight from flops. Bit 3 marks run. Only run entry
  // flips two bits (3 up, 1 down), and the run decode rises once in either
  // order, so OSC_EN and the arming reset cannot glitch.
  localparam logic [3:0] StepBias   = 4'b0000;
  localparam logic [3:0] StepOta    = 4'b0001;
  localparam logic [3:0] StepSample = 4'b0011;
  localparam logic [3:0] StepOutput = 4'b0111;
  localparam logic [3:0] StepRun    = 4'b1101;

  // Last count of each step, in WCLK cycles less one
  localparam logic [3:0] LastBias   = 4'd1;
  localparam logic [3:0] LastOta    = 4'd1;
  localparam logic [3:0] LastSample = 4'd5;
  localparam logic [3:0] LastOutput = 4'd11;

  logic       sync_first;
  logic       released;
  (* fsm_encoding = "none" *) logic [3:0] step;
  logic [3:0] step_next;
  logic [3:0] count;
  logic [3:0] count_next;
  logic [3:0] last;
  logic [3:0] following;
  logic       legal;
  logic       run;
  logic       armed;

  // Reset synchroniser
  always_ff @(posedge WCLK or posedge PD) begin
    if (PD) begin
      sync_first <= 1'b0;
      released   <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      released   <= sync_first;
    end
  end

  // Decode the current step
  always_comb begin
    legal     = 1'b1;
    last      = 4'd15;
    following = StepRun;
    case (step)
      StepBias: begin
        last      = LastBias;
        following = StepOta;
      end
      StepOta: begin
        last      = LastOta;
        following = StepSample;
      end
      StepSample: begin
        last      = LastSample;
        following = StepOutput;
      end
      StepOutput: begin
        last      = LastOutput;
        following = StepRun;
      end
      StepRun: ;
      default: legal = 1'b0;
    endcase
  end

  // Advance the sequence
  // A code that is not a legal step, or a count past the end of its step,
  // returns to the bias step, so a power-up with PD low always recovers.
  always_comb begin
    step_next  = step;
    count_next = count + 4'd1;
    if (!legal || count > last) begin
      step_next  = StepBias;
      count_next = 4'd0;
    end else if (step == StepRun) begin
      count_next = count;
    end else if (count == last) begin
      step_next  = following;
      count_next = 4'd0;
    end
  end

  always_ff @(posedge WCLK or negedge released) begin
    if (!released) begin
      step  <= StepBias;
      count <= 4'd0;
    end else begin
      step  <= step_next;
      count <= count_next;
    end
  end

  // Arm the refresh path
  // WCLK has stopped in the run step, so the arming latch is opened by SCLK
  // low alone. A pulse already high on entry is skipped whole.
  assign run = (step == StepRun);

  reset_latch arming (
      .D      (1'b1),
      .GATE_N (SCLK),
      .RESET_B(run),
      .Q      (armed)
  );

  // Drive the outputs
  assign EN_BIAS = !PD;
  assign OSC_EN  = !PD && !run;
  assign EN_OTA  = step[0];
  assign EN_OUT  = step[2];
  assign SMP     = step[1] || (armed && SCLK);

endmodule

// Latch with reset
// Synthesis puts the kit's dlrtn cell in its place, because logic synthesis
// folds the reset into the gate and leaves a race between D and GATE.
module reset_latch (
    input  logic D,
    input  logic GATE_N,
    input  logic RESET_B,
    output logic Q
);

  always_latch begin
    if (!RESET_B) Q <= 1'b0;
    else if (!GATE_N) Q <= D;
  end

endmodule
