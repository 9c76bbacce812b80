# CHANNEL MODEL
# Outside CI: long Poisson hit trains at each corner, recorded in doc/model.rst.

.PHONY: trains
trains: all
	$(PYTHON) model/trains.py build/trains
