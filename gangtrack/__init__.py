"""Python side of gangtrack: channel, bench sources, measurements."""
