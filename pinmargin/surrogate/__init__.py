# Release 3 surrogate
