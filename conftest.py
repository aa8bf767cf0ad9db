from gangtrack import cputime


def pytest_sessionfinish(session):
    cputime.write("build/cpu/pytest", "pytest", "none")
