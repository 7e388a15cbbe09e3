"""LOFEM measurement tools and behavioural model."""
