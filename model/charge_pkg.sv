// Charge equation helpers
`timescale 1ns / 1ps
package charge_pkg;

  // take a real from a plusarg, or the default when it is absent
  // A plusarg that is given but does not read as one number stops the run, so that a typo
  // never falls back to the default.
  function automatic real real_arg(input string name, input real default_value);
    string text, rest;
    real value;
    int count;
    if (!$value$plusargs({name, "=%s"}, text))
      return default_value;
    count = $sscanf(text, "%f%s", value, rest);
    if (count != 1)
      $fatal(1, "model: plusarg +%s=%s is not a number", name, text);
    if (value != value)
      $fatal(1, "model: plusarg +%s is not a number", name);
    return value;
  endfunction

  // solve one integrator's charge balance for its output
  // sum of C (vg - v) = charge, with vg = offset - out (1 + cubic out^2) / gain; the cubic term takes
  // the estimate of out from the previous pass, so the callers repeat the solution
  function automatic real amplifier(input real charge, input real c_all, input real c_own, input real far,
                                    input real gain, input real offset, input real cubic, input real estimate);
    real effective;
    effective = gain / (1.0 + cubic * estimate * estimate);
    return (c_all * offset - far - charge) / (c_own + c_all / effective);
  endfunction

  // leave the settling error of the step behind
  function automatic real settle(input real start, input real target, input real error);
    return target + error * (start - target);
  endfunction

  // virtual ground from the charge that the node holds
  function automatic real virtual_ground(input real charge, input real c_all, input real c_own, input real far,
                                         input real out);
    return (charge + far + c_own * out) / c_all;
  endfunction

endpackage
