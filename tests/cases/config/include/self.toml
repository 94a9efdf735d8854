# A configuration that includes itself

include = "self.toml"

[library]
cells = ["bacelle__one_1", "bacelle__two_1"]
