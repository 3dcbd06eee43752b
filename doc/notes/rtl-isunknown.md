# Icarus 13 misreads $isunknown of a concatenation

The first reset check of the PI filter bench failed with both codes at a clean 64. In Icarus 13.0, `$isunknown({a, b})` returns 1 for two known 7-bit values, while the same call on each vector alone is correct. A five-line scratch module, not kept in the project, showed it.

The benches now test for unknown bits with the XOR reduction (`(^bits) !== 1'bx`) through is_known() in tests/rtl/check.svh, which flags any x or z bit. $isunknown is not used anywhere in tests/rtl.
