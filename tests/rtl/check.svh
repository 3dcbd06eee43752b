// Pass and fail bookkeeping shared by the unit benches.
int passed = 0;
int failed = 0;
int missed = 0;

task automatic check(input bit condition, input string what);
  if (condition) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  end
endtask

// A listed miss is a case that fails for a known cause in the design, kept in the bench and
// printed without failing it.
task automatic listed(input bit condition, input string what);
  if (condition) begin
    passed++;
  end else begin
    missed++;
    $display("LISTED MISS at %0.1f ns: %s", $realtime, what);
  end
endtask

task automatic finish_bench();
  $display("%0d passed, %0d failed, %0d listed misses", passed, failed, missed);
  if (failed != 0)
    $fatal(1, "%0d checks failed", failed);
  $finish;
endtask

// Icarus 13 misreads $isunknown of a concatenation, so the XOR reduction is used.
function automatic bit is_known(input logic [127:0] bits);
  return (^bits) !== 1'bx;
endfunction
