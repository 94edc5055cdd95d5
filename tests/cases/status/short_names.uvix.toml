# A configuration of short names, for the padding of pending rows.
[[corner]]
name = "tt"
lib = ["build/lib/tt/nokit.lib"]

[library]
# Generated from lib/status.tsv by signoff/from-status.
cells = []
