"""filtemp measurement and design scripts."""
