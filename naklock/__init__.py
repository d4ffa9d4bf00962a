"""naklock receiver slice: model, channel and bench scripts."""
