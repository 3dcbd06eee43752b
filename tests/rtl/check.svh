// Pass and fail bookkeeping shared by the unit benches.
int passed = 0;
int failed = 0;

task automatic check(input bit condition, input string what);
  if (condition) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  end
endtask

task automatic finish_bench();
  $display("%0d passed, %0d failed", passed, failed);
  if (failed != 0)
    $fatal(1, "%0d checks failed", failed);
  $finish;
endtask

// Icarus 13 misreads $isunknown of a concatenation, so the XOR reduction is used.
function automatic bit is_known(input logic [127:0] bits);
  return (^bits) !== 1'bx;
endfunction
