"""evenpitch-bridge cell generators for IHP SG13G2."""
