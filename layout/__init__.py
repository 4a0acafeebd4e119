"""Shared drawing library for avlint cell generators."""
