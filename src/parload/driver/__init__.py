from parload.driver.runs import Arc, DriverError, Setting
from parload.driver.table import DriverSource, DriverTable, TableError, Thevenin, fit_thevenin

__all__ = ["Arc", "DriverError", "DriverSource", "DriverTable", "Setting", "TableError", "Thevenin", "fit_thevenin"]
