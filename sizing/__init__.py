"""Main sizes of mobilerailguard from their sizing equations."""
