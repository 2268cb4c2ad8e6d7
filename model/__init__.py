"""Error model of a write: its equations and the bench that feeds them."""
