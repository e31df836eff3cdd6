# Makefile: signoff's exit status lost in a pipe

**Failure.** `make sim`, `make plots` and `make schematic` ran each bench as
`signoff sim ... | head -n 1 || exit 1`. The status of a pipe is its last command's, here head's,
which is 0 as soon as one line comes out, so a missed row (signoff sim exits 1) or a bench that
could not run (exit 2) let the target pass. With the status kept, `make sim` fails at tt on the
bench sp_lg, whose row s11_lg_tolerance reads -7.59 dB with LG at 1.15 of nominal (pending).

**Cause.** The recipes ran without `pipefail`, and `|| exit 1` tested head.

**Fix.** Each bench's output goes to a file (build/sim/BENCH.txt, or build/schematic/ for
`make schematic`) and the recipe tests signoff's own status. The first line is shown for a bench
that passed. A bench that failed is shown in full, the loop goes on to the other benches, and the
target exits 1 at the end. `set -o pipefail` in front of the old pipe was not used, because head
closes the pipe after one line and signoff could then be stopped by SIGPIPE on a later line,
failing a bench that passed. `make plots` wrote its two benches to files in the same way until
`make datasheet` took its place. tests/test_makefile.py fails on any recipe that pipes
`signoff sim` or `signoff run` into another command.

`make crossings` already writes each bench to a file, but goes on whatever signoff returns. Its
table is read by hand, and it was left as it is.
