// Aged netlists: owned by the parser work.
