# Figures not yet met: the project's one list. `make test` prints it on every run, the spec check marks a row
# whose every failing point is listed here UNMET instead of FAIL (and fails a listed point that passes again),
# and `make release` refuses to tag while this list holds an entry.
#   unmet ROW {corner vdd temp view code} VALUE "reason, and the next design step"
# A point field may be '*' (any value). VALUE is the measured value in SI units, or "none" when no run gave one.
set UNMET {}
