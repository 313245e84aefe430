# DRAWN CORE
.PHONY: layout layout-png

layout:
	$(PYTHON) layout/core.py

layout-png: layout
	$(PYTHON) layout/png.py
