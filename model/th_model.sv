// tough-hold real-number model

`timescale 1ns / 1ps

module th_model (
    input logic PD,
    input logic SCLK
);

  // Parameters, each fitted from a block deck at the model's corner
  real first_edge_us;         // wake_osc_clock: EN_BIAS rise to the first WCLK rise
  real wclk_period_ns;        // wake_osc_clock: WCLK period, bias settled
  real stall_ns;              // wake_osc_clock: clock stretch as EN_OTA rises
  real track_tau_ns;          // sampler_step: (10 kohm + Ron) Ch
  real kick_mv;               // sampler_step: VHOLD step as SMP closes, signed
  real inject_mv;             // sampler_step: VHOLD step as SMP opens, signed
  real hold_droop_mv_per_ms;  // sampler_step: VHOLD slope in hold, signed
  real offset_mv;             // offset: VREF less REFIN, no mismatch
  real output_delay_ns;       // ota_slew: EN_OUT rise to VREF leaving its precharge
  real slew_v_per_us;         // ota_slew: VREF slope from 20 to 80% of a 100 mV step
  real settle_khz;            // ota_slew: closed-loop rate of the large step, over 2 pi
  real pm_deg;                // loop: phase margin at the load
  real pd_vref_mv_per_ms;     // pd_droop: VREF slope with the output stage off, signed
  real pd_vhold_mv_per_ms;    // pd_droop: VHOLD slope with the bias off, signed

  // Conditions of the run
  real refin_v;               // reference source behind its 10 kohm
  real vref_start_v;          // VREF precharge
  real vhold_start_v;         // hold node at the start
  real step_ns;               // integration step

  // State
  real vref;
  real vhold;
  real drive;                 // buffer's internal node, a pole ahead of VREF
  logic wclk;
  logic smp_before;
  real on_since_ns;

  wire en_bias, osc_en, en_ota, smp, en_out;

  // Sequencer RTL
  wake_seq sequencer (
      .PD     (PD),
      .SCLK   (SCLK),
      .WCLK   (wclk),
      .EN_BIAS(en_bias),
      .OSC_EN (osc_en),
      .EN_OTA (en_ota),
      .SMP    (smp),
      .EN_OUT (en_out)
  );

  // Read the parameters
  initial begin
    first_edge_us = plusargs::need("first_edge_us");
    wclk_period_ns = plusargs::need("wclk_period_ns");
    stall_ns = plusargs::need("stall_ns");
    track_tau_ns = plusargs::need("track_tau_ns");
    kick_mv = plusargs::need("kick_mv");
    inject_mv = plusargs::need("inject_mv");
    hold_droop_mv_per_ms = plusargs::need("hold_droop_mv_per_ms");
    offset_mv = plusargs::need("offset_mv");
    output_delay_ns = plusargs::need("output_delay_ns");
    slew_v_per_us = plusargs::need("slew_v_per_us");
    settle_khz = plusargs::need("settle_khz");
    pm_deg = plusargs::need("pm_deg");
    pd_vref_mv_per_ms = plusargs::need("pd_vref_mv_per_ms");
    pd_vhold_mv_per_ms = plusargs::need("pd_vhold_mv_per_ms");
    refin_v = plusargs::need("refin_v");
    vref_start_v = plusargs::need("vref_start_v");
    vhold_start_v = plusargs::need("vhold_start_v");
    step_ns = plusargs::need("step_ns");
    vref  = vref_start_v;
    vhold = vhold_start_v;
    drive = vref_start_v;
  end

  // Wake clock
  // The oscillator runs from the bias current, so its first edge waits for the reference. The
  // buffer's stages draw on the bias lines as EN_OTA rises, which stretches the next period.
  logic stretch;

  always @(posedge en_ota) stretch = 1'b1;

  initial begin
    wclk = 1'b0;
    stretch = 1'b0;
    #0;
    forever begin
      wait (osc_en === 1'b1);
      #(first_edge_us * 1000.0);
      while (osc_en === 1'b1) begin
        wclk = 1'b1;
        #(wclk_period_ns / 2.0);
        wclk = 1'b0;
        #(wclk_period_ns / 2.0);
        if (stretch) begin
          stretch = 1'b0;
          #(stall_ns);
        end
      end
    end
  end

  // Analog state, stepped at step_ns
  // The buffer is a loop gain wu / s / (1 + s / p2) in unity gain, with p2 set by the phase
  // margin, and VREF's slope limited to the slew rate. wu comes from the large step, not from the
  // loop's small-signal crossover, because the class-AB output stage speeds up with the signal. The internal node is held within one
  // slew step of VREF, as a railed stage would be, so a slewing buffer does not wind up.
  real dt_s, wu, p2, relax, target, change, limit, headroom;

  initial begin
    #0;
    dt_s  = step_ns * 1e-9;
    wu    = 2.0 * 3.14159265358979 * settle_khz * 1e3;
    p2    = (pm_deg >= 89.9) ? 1e3 * wu : wu / $tan((90.0 - pm_deg) * 3.14159265358979 / 180.0);
    relax = 1.0 - $exp(-dt_s / (track_tau_ns * 1e-9));
    smp_before = 1'b0;
    on_since_ns = -1.0;
    forever begin
      #(step_ns);

      // Sampler: kick on closing, track, inject on opening, droop in hold
      if (smp === 1'b1 && smp_before !== 1'b1) vhold = vhold + kick_mv * 1e-3;
      if (smp !== 1'b1 && smp_before === 1'b1) vhold = vhold + inject_mv * 1e-3;
      if (smp === 1'b1) vhold = vhold + (refin_v - vhold) * relax;
      else if (en_bias === 1'b1) vhold = vhold + hold_droop_mv_per_ms * dt_s;
      else vhold = vhold + pd_vhold_mv_per_ms * dt_s;
      smp_before = smp;

      // Buffer: output stage off, then its turn-on delay, then the loop
      if (en_out !== 1'b1) begin
        on_since_ns = -1.0;
        vref  = vref + pd_vref_mv_per_ms * dt_s;
        drive = vref;
      end else begin
        if (on_since_ns < 0.0) on_since_ns = $realtime;
        if ($realtime - on_since_ns >= output_delay_ns) begin
          target   = vhold + offset_mv * 1e-3;
          headroom = slew_v_per_us * 1e6 / p2;
          drive    = drive + wu * (target - vref) * dt_s;
          if (drive > vref + headroom) drive = vref + headroom;
          if (drive < vref - headroom) drive = vref - headroom;
          change = (drive - vref) * (1.0 - $exp(-p2 * dt_s));
          limit  = slew_v_per_us * 1e6 * dt_s;
          if (change > limit) change = limit;
          if (change < -limit) change = -limit;
          vref = vref + change;
        end
      end
    end
  end

endmodule
