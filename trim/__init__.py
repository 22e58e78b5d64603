"""neuramp trim: the production trim procedure (neuramp_trim) and its bench driver (bench)."""
