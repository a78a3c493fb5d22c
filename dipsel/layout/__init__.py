from dipsel.layout import pdk  # noqa: F401
