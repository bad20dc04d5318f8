# Crosstalk after trim at the slow, cold corner over thirteen mismatch samples, run by `make xtalk-cold`
# outside CI, whose time can't hold thirteen trim runs. Thirteen keeps seed 13 among them, which missed the
# row on the earlier phase generator (doc/notes/xtalk-cold-mismatch.md).
include = "signoff/tomquad.toml"
name = "tomquad_xtalk_cold"

[[spec]]
name = "xtalk_cold_mismatch"
figure = "trim.xtalk_db"
max = -18
unit = "dB"
about = "I-to-Q crosstalk after trim at ss_cold over mismatch"
corners = ["ss_cold"]
reason = "the trim's drift from 1.2 V and 27 C is largest at the slow, cold corner"
samples = 13
