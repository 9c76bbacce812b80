# SIZING TABLES
SIZING_TABLES := sizing/tables/nfet_01v8.csv sizing/tables/pfet_01v8.csv sizing/tables/delay.csv

.PHONY: sizing
sizing:
	python3 sizing/gmid.py
	python3 sizing/delay.py
