"""Hand sizing: equations and small device tables that the designs and their rows are sized from."""
