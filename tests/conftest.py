def pytest_configure(config):
    config.addinivalue_line("markers", "slow: a long simulation, started ahead of the rest")


# with two workers the long simulations start at once, and the other tests fill in around them
def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: item.get_closest_marker("slow") is None)
