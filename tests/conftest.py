def pytest_configure(config):
    config.addinivalue_line("markers", "slow: a long simulation, started ahead of the rest")


# --dist loadgroup hands out tests without a group one at a time, so with the long simulations
# first each worker starts on one of them and the other tests fill in around them
def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: item.get_closest_marker("slow") is None)
