# majlad.trim on whole files: exit 0 writes code, 1 and 2 print message on stderr and write nothing.
# code is the chosen code; a case that fails stays listed with miss = "what fails" (an expected failure).
# make_trim_cases.py writes the files that are not readings_*.csv.

# trim bench readings at each corner
[[case]]
file = "readings_tt.csv"
exit = 0
code = 16

[[case]]
file = "readings_slow.csv"
exit = 0
code = 28

[[case]]
file = "readings_fast.csv"
exit = 0
code = 1

# no filter of this kind gives these
[[case]]
file = "scale_2p5.csv"
exit = 2
message = "at the edge of the search range"

[[case]]
file = "flat.csv"
exit = 2
message = "do not look like this filter"

[[case]]
file = "first_order.csv"
exit = 2
message = "fit residual 1.21 dB rms"

[[case]]
file = "sign_swapped.csv"
exit = 2
message = "do not look like this filter"

# good readings of parts the trim cannot reach
[[case]]
file = "beyond_fast.csv"
exit = 1
code = 0
message = "code 0 leaves a scale error of +18.8"

[[case]]
file = "beyond_slow.csv"
exit = 1
code = 31
message = "code 31 leaves a scale error of -7.4"

# garbled or missing
[[case]]
file = "truncated.csv"
exit = 2
message = "2 fields, expected 3"

[[case]]
file = "comment_inside.csv"
exit = 2
message = "1 fields, expected 3"

[[case]]
file = "absent.csv"
exit = 2
message = "no such file"
