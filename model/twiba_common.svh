// Included in the body of a TWIBA model module. The module declares the
// parameters CM_LOW, CM_MID and CM_HIGH and a string MODEL_NAME for messages.

  bit [63:0] random_state;
  int warnings;                        // range warnings so far, read by the self-checks
  bit outside [3];                     // supply, input CM, output swing

  // FNV-1a of the instance path
  function automatic bit [63:0] path_hash(input string path);
    bit [63:0] hash;
    hash = 64'hCBF29CE484222325;
    for (int k = 0; k < path.len(); k++) begin
      hash ^= 64'(path[k]);
      hash *= 64'h100000001B3;
    end
    return hash;
  endfunction

  // RANGE WARNINGS
  // One warning each time a quantity leaves its range, none while it stays out.
  task automatic range_warning(input int which, input bit now_outside, input string what,
                               input real value);
    if (now_outside && !outside[which]) begin
      warnings++;
      $display("%s: warning: %s (%g) at %t", MODEL_NAME, what, value, $realtime);
    end
    outside[which] = now_outside;
  endtask

  // NOISE SOURCE
  // xorshift64 and Box-Muller, so Icarus and Verilator draw the same sequence.
  function real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state[63:38]) * 134217728.0 + real'(random_state[37:11]) + 0.5)
           / 9007199254740992.0;
  endfunction

  function real gaussian();
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.141592653589793 * second);
  endfunction

  // INPUT COMMON MODE
  // Quadratic through the three block runs, held at the ends of the range.
  function real at_cm(input real cm, input real low, input real mid, input real high);
    real x;
    x = cm < CM_LOW ? CM_LOW : (cm > CM_HIGH ? CM_HIGH : cm);
    return low * (x - CM_MID) * (x - CM_HIGH) / ((CM_LOW - CM_MID) * (CM_LOW - CM_HIGH))
         + mid * (x - CM_LOW) * (x - CM_HIGH) / ((CM_MID - CM_LOW) * (CM_MID - CM_HIGH))
         + high * (x - CM_LOW) * (x - CM_MID) / ((CM_HIGH - CM_LOW) * (CM_HIGH - CM_MID));
  endfunction

  // OUTPUT SWING
  // The output stage's swing, which the loop cannot leave.
  function real clipped(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction
