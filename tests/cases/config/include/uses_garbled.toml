# A configuration whose included file cannot be read as corners

include = "garbled.toml"

[library]
cells = ["bacelle__one_1", "bacelle__two_1"]
