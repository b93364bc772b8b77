# =============================================================================
# taclight/export/__init__.py
# laygo2 database to klayout.db and GDS
# =============================================================================

from taclight.export.gds import to_layout, write_gds  # noqa: F401
