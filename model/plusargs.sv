// Run settings from the command line

package plusargs;

  // Read +NAME=VALUE, or stop the run
  // A setting left out stops the run, so the model never runs on a silent default.
  function automatic real need(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $fatal(1, "+%s=VALUE is missing", name);
    end
    return value;
  endfunction

endpackage
