# A deliverables file whose `entries` is empty: the one list must refuse it (never an empty list)
entries: []
