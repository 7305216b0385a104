* two options lines
.options gmin=1e-18
.options gmin=1e-15 abstol=1e-21
