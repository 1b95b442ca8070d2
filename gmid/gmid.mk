# GM/ID TABLES
# Included from the top Makefile. Tables and summary land in build/gmid.
.PHONY: gmid
gmid:
	python3 gmid/sweep.py --out build/gmid
