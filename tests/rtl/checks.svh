int checks = 0;
int errors = 0;

// Icarus 13 reports every concatenation as unknown in $isunknown, so we
// test for X and Z through the reduction XOR instead.
function automatic bit known(logic [255:0] value);
  return (^value) !== 1'bx;
endfunction

`define CHECK(condition, text) \
  begin \
    checks++; \
    if (!(condition)) begin \
      errors++; \
      $display("FAIL %s:%0d: %s", `__FILE__, `__LINE__, text); \
    end \
  end

`define FINISH(name) \
  begin \
    if (errors != 0 || checks == 0) \
      $fatal(1, "%s: %0d of %0d checks failed", name, errors, checks); \
    $display("PASS %s: %0d checks", name, checks); \
    $finish; \
  end
