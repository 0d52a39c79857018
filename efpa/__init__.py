"""efpa design package: model, measurements and simulation helpers."""
