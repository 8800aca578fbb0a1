"""comet_sar measurement and test-floor code."""
