"""funrx measurement and stimulus code."""
