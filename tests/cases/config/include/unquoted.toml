# A configuration whose include is no quoted string

include = limits.toml

[library]
cells = ["bacelle__one_1", "bacelle__two_1"]
