"""duiker-link measurement and pattern code."""
