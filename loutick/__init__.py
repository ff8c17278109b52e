"""loutick: measurement, trim, sizing tables and bench drivers for the loutick clock IP."""
