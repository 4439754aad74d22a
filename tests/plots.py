# ----------------------------------------------------------------------------
# plots.py: stand-in raw plots for the tests
# ----------------------------------------------------------------------------

class Plot:
    def __init__(self, time, vectors):
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        return self.vectors[name]
