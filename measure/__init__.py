"""RF and S-parameter measurements for the ZEBDA testbenches."""
