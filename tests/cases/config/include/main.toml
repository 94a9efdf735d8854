# Two cells, the corners in an included file

include = "limits.toml"

[library]
cells = ["bacelle__one_1", "bacelle__two_1"]
