# ----------------------------------------------------------------------
# garbled.yaml: unclosed flow sequence
# ----------------------------------------------------------------------

cell: garbled
about: unclosed flow sequence
ports: [INP, INN, OUTN
pattern: [ABBA]
