"""Parameter files of the real-number model, and its linearity over the mismatch samples."""
