# majlad.trim on whole files: exit 0 writes code, 1 and 2 print message on stderr and write nothing.
# code is the chosen code, and confirm a file handed over as --confirm; a case that fails stays listed with
# miss = "what fails" (an expected failure). make_trim_cases.py writes every file here but the readings_*.csv
# and misses_*.csv ones, which the trim bench wrote.

# trim bench readings at each corner
[[case]]
file = "readings_tt.csv"
exit = 0
code = 17

[[case]]
file = "readings_slow.csv"
exit = 0
code = 29

[[case]]
file = "readings_fast.csv"
exit = 0
code = 2

# the same with mismatch, 10 seeds at slow and at fast
[[case]]
file = "mismatch/readings_slow_sample_1.csv"
exit = 0
code = 31

[[case]]
file = "mismatch/readings_slow_sample_2.csv"
exit = 0
code = 29

[[case]]
file = "mismatch/readings_slow_sample_3.csv"
exit = 0
code = 30

[[case]]
file = "mismatch/readings_slow_sample_4.csv"
exit = 0
code = 29

[[case]]
file = "mismatch/readings_slow_sample_5.csv"
exit = 0
code = 30

[[case]]
file = "mismatch/readings_slow_sample_6.csv"
exit = 0
code = 30

[[case]]
file = "mismatch/readings_slow_sample_7.csv"
exit = 0
code = 29

[[case]]
file = "mismatch/readings_slow_sample_8.csv"
exit = 0
code = 31

[[case]]
file = "mismatch/readings_slow_sample_9.csv"
exit = 0
code = 28

[[case]]
file = "mismatch/readings_slow_sample_10.csv"
exit = 0
code = 30

[[case]]
file = "mismatch/readings_fast_sample_1.csv"
exit = 0
code = 4

[[case]]
file = "mismatch/readings_fast_sample_2.csv"
exit = 0
code = 2

[[case]]
file = "mismatch/readings_fast_sample_3.csv"
exit = 0
code = 3

[[case]]
file = "mismatch/readings_fast_sample_4.csv"
exit = 0
code = 2

[[case]]
file = "mismatch/readings_fast_sample_5.csv"
exit = 0
code = 3

[[case]]
file = "mismatch/readings_fast_sample_6.csv"
exit = 0
code = 3

[[case]]
file = "mismatch/readings_fast_sample_7.csv"
exit = 0
code = 2

[[case]]
file = "mismatch/readings_fast_sample_8.csv"
exit = 0
code = 4

[[case]]
file = "mismatch/readings_fast_sample_9.csv"
exit = 0
code = 1

[[case]]
file = "mismatch/readings_fast_sample_10.csv"
exit = 0
code = 3

# a part with mismatch at slow that code 31 leaves at -3.30 % by the trim bench's own fit, read at code 16
# and then at code 31; no code may be written for it
[[case]]
file = "mismatch/misses_slow_sample_20.csv"
exit = 2
code = 31
message = "read the part at code 31 and run again with those readings as --confirm"

[[case]]
file = "mismatch/misses_slow_sample_20.csv"
confirm = "mismatch/misses_slow_sample_20_code31.csv"
exit = 1
code = 31
message = "confirmed scale error -3.32 % at code 31"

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

# another product, whose passband alone fits T(s) with 0.05 dB rms
[[case]]
file = "elliptic_7th.csv"
exit = 2
message = "-30.3 dB at 1038.2 kHz against -6.6 dB from T(s)"

# sweeps that stop before the skirt
[[case]]
file = "stops_tt_145k.csv"
exit = 2
message = "code 16: the sweep ends at 144.1 kHz"

[[case]]
file = "stops_tt_345k.csv"
exit = 2
message = "code 16: the sweep ends at 344.4 kHz"

[[case]]
file = "stops_tt_700k.csv"
exit = 2
message = "code 16: the sweep ends at 691.3 kHz"

[[case]]
file = "stops_fast_620k.csv"
exit = 2
message = "code 16: the sweep ends at 615.5 kHz"

# a code column that changes inside a sweep, which leaves one code's sweep short
[[case]]
file = "relabel_17_first.csv"
exit = 2
message = "code 17: the sweep ends at 144.1 kHz"

[[case]]
file = "relabel_17_last.csv"
exit = 2
message = "code 16: the sweep ends at 487.9 kHz"

[[case]]
file = "relabel_0_first.csv"
exit = 2
message = "code 0: the sweep ends at 144.1 kHz"

[[case]]
file = "relabel_0_last.csv"
exit = 2
message = "code 16: the sweep ends at 487.9 kHz"

[[case]]
file = "relabel_24_first.csv"
exit = 2
message = "code 24: the sweep ends at 204.2 kHz"

[[case]]
file = "relabel_24_last.csv"
exit = 2
message = "code 16: the sweep ends at 344.4 kHz"

# a stale code column: whole sweeps that do not follow the DAC law
[[case]]
file = "stale_16_24.csv"
exit = 2
message = "codes 16 and 24: scales 0.98365 and 0.98365 are -14.92 % off the DAC law"

[[case]]
file = "stale_24_16.csv"
exit = 2
message = "codes 16 and 24: scales 0.98365 and 0.98365 are -14.92 % off the DAC law"

# good readings of parts the trim cannot reach
[[case]]
file = "beyond_fast.csv"
exit = 1
code = 0
message = "code 0 leaves a scale error of +16.66"

[[case]]
file = "beyond_slow.csv"
exit = 1
code = 31
message = "code 31 leaves a scale error of -9.01"

# file format
[[case]]
file = "byte_order_mark.csv"
exit = 0
code = 17

[[case]]
file = "truncated.csv"
exit = 2
message = "2 fields, expected 3"

[[case]]
file = "comment_inside.csv"
exit = 2
message = ":13: comment line after the header; comments may only come before it"

[[case]]
file = "absent.csv"
exit = 2
message = "no such file"
