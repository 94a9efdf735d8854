# A configuration that includes a file that is not there

include = "nosuch.limits.toml"

[library]
cells = ["bacelle__one_1", "bacelle__two_1"]
