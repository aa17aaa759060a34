.. written by make datasheet (scripts/tables.py) from a named sign-off run; do not edit

PLACEHOLDER: the electrical characteristics of the final CI run, written by make datasheet.
