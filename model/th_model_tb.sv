// Model testbench

`timescale 1ns / 1ps

module th_model_tb;

  logic PD;
  logic SCLK;
  real release_us, sclk_first_us, sclk_period_us, sclk_width_us, stop_us, sample_ns;
  string record;
  integer file;

  th_model macro (
      .PD  (PD),
      .SCLK(SCLK)
  );

  // Read the run's conditions
  initial begin
    release_us = plusargs::need("release_us");
    sclk_first_us = plusargs::need("sclk_first_us");
    sclk_period_us = plusargs::need("sclk_period_us");
    sclk_width_us = plusargs::need("sclk_width_us");
    stop_us = plusargs::need("stop_us");
    sample_ns = plusargs::need("sample_ns");
    if (!$value$plusargs("record=%s", record)) begin
      $fatal(1, "+record=FILE is missing");
    end
    file = $fopen(record, "w");
    if (file == 0) begin
      $fatal(1, "cannot write %s", record);
    end
  end

  // Power-down, released once
  initial begin
    PD = 1'b1;
    #1;
    #(release_us * 1000.0 - 1.0);
    PD = 1'b0;
  end

  // Sample clock
  initial begin
    SCLK = 1'b0;
    #1;
    #(sclk_first_us * 1000.0 - 1.0);
    forever begin
      SCLK = 1'b1;
      #(sclk_width_us * 1000.0);
      SCLK = 1'b0;
      #((sclk_period_us - sclk_width_us) * 1000.0);
    end
  end

  // Write the record in the wake deck's columns
  // The logic columns are written as 0 or 1.8 V, so the wake measurement reads both records alike.
  initial begin
    #1;
    $fwrite(file, " time v(pd) v(sclk) v(smp) v(vref) v(refsrc) v(vhold) v(en_ota) v(en_out)\n");
    forever begin
      $fwrite(file, "%.9e %.1f %.1f %.1f %.12e %.12e %.12e %.1f %.1f\n", $realtime * 1e-9,
              1.8 * PD, 1.8 * SCLK, 1.8 * (macro.smp === 1'b1), macro.vref, macro.refin_v,
              macro.vhold, 1.8 * (macro.en_ota === 1'b1), 1.8 * (macro.en_out === 1'b1));
      if ($realtime >= stop_us * 1000.0) begin
        $fclose(file);
        $display("th_model_tb: wrote %s to %.3f us", record, $realtime * 1e-3);
        $finish(0);
      end
      #(sample_ns);
    end
  end

endmodule
