"""Device characterisation as code: sweep benches, fits, committed tables (see store.py for the contract)."""
from .flow import characterise, summary_lines
from .store import DeviceData, MosTable, NpnData, ResData, load_device_data

__all__ = ["characterise", "summary_lines", "load_device_data", "DeviceData", "NpnData", "ResData", "MosTable"]
