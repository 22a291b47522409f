# Deliberate lint faults: a redefined test, an unused import and an undefined name
import os


def test_twice():
    pass


def test_twice():
    return missing_name
